# CM null spreads over the whole trim range across corners

Seen in scratch sweeps of one OTA with ideal bias (doc/attempts/ota_null.md): the vb that nulls the CM-to-DM current is about 0.25 V forward of the pair source at ss, -40 C and about 0.7 V reverse at ff, 125 C, against 0.15 V reverse at tt.

Cause: eta of the lvt pair and the intrinsic gate and junction parts of C_i and C_s move with process and temperature, while the MIM parts do not. The forward end of the string is limited by the forward-bias row at 125 C, so the forward range cannot simply be widened.

Fix: open. The corner runs of ota_trim show where the searched code lands. Candidates are a larger MIM share in both C_s and C_i (smaller intrinsic share), and a forward step that follows V_S at cold only.

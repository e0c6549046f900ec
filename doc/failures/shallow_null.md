# Shallow CM null after the pair change

With the pair of 6 fingers of 4/1.0 um, the ota_trim readings (CM-to-DM transconductance at 30 MHz with a 1 % width imbalance) change by less than a factor of two across the 16 codes. The first pair of 8 fingers of 4/0.6 um gave a sharper null. Runs of `signoff sim signoff/itaki.toml ota_trim` on the committed cells gave codes 13, 5 and 3 at tt, ss and ff, and 13.8 dB of benefit from Cc at tt (doc/attempts/ota_null.md).

Cause: not isolated yet. The trimmed floor is set by terms that the body bias does not reach, and the longer gate moved the balance between the gate-source, gate-body and junction parts of C_i and C_s. The kept code therefore jumps across the range for small changes of Cc, and the tt code lands far from the plan's 6 to 9.

Fix: the cause was found later and is in doc/failures/null_floor.md. The floor is the wider device's own drain charge against a body-effect term turned by the cs node, and a resistor in series with each Cc lines them up. The null now has 16 to 21 dB of depth on the extracted core.

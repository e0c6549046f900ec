# vb loop read as positive feedback

The first `vb_loop` deck took the loop gain as -v(vb)/v(vbs) from a voltage source in series with vbs. At codes 0 and 8 the result started at -180 degrees with 17 dB of gain, which reads as an unstable loop although the transient runs settle cleanly.

vbs is not the only path from vb back to the follower input. vb is the replica's body, so it moves V_R, the string and the mux, which feed the non-inverting input. That path is positive, and with the direct path broken its gain through the follower is well above one. The ratio at vbs then describes a different loop from the one that closes in operation.

The deck now reads both follower inputs in the same run. With the follower gain A = vb/(mux - vbs) and the replica path k = mux/vb, the loop broken at the follower output is A (1 - k) = (vb - mux)/(mux - vbs). It starts near 0 degrees at every code and crosses unity at 0.2 to 0.75 MHz with 90 to 117 degrees of margin.

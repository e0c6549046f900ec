# A swapped CMFB sense latched instead of failing its margin

Symptom: with the bias of attempt 5 (doc/attempts/f3db_supply.md), the whole `signoff run signoff/itaki.toml` on the work tree found the planted fault cmfb_sense_swapped no longer caught. Its cmfb_loop runs at tt_1v80_27 and ff_1v98_125 gave no figure ("|T| is 0.00337 at the first point, 1000 Hz, already below 1"), so no item of cmfb_margin went from pass to fail; ss_1v62_m40 read -97.8 deg. With the old bias the same fault read -97.5, -98.1 and -95.0 deg.

Cause: the deck starts the operating point from a nodeset at vcm on the filter nodes, so that a loop of the wrong sign is measured at its intended point. Within ngspice's default 100 iterations Newton did not converge from there, and ngspice fell back to dynamic gmin stepping, in the decks of the old bias and of the new one alike (both logs say so). With the old bias that path happened to end at the balanced point; with the cascoded bias it ends in the latched state: node 1 at 0.10 V and the outputs at 1.80 V at tt, where the loop has no gain left to measure. The correct circuit read the same margins by either path.

Fix: benches/cmfb_loop.sp sets `.options itl1=1000`. Newton then converges from the nodeset without gmin stepping (a scratch operating point of the faulty tt deck put node 1 and the outputs at 0.533 V). The correct circuit reads the same margins as before to 0.01 deg (81.70, 81.79 and 83.31 deg), and the faulty one reads -97.1, -97.8 and -95.0 deg at tt, ss and ff (`signoff sim signoff/itaki.toml cmfb_loop` on the work tree, and on a copy with the fault's patch and `make decoder layout`).

* two mirror halves with equal couplings, in several number formats
.subckt ota vdd vss inp inn outp outn vb vcm ib senp senn
X0 cs inp fn vb sky130_fd_pr__pfet_01v8_lvt w=4 l=1
C0 inp fn 1.6f
C1 fp inn 1.6e-15
C2 inp fp 0.01f
C3 inn fn 10a
C4 cs fn 2.5f
C5 cs fp 0.0025p
C6 fn cs 0.1f
C7 fp cs 1e-16
C8 cs vss 20f
C9 inp vss 7f
C10 inn vss 7f
C11 cca vss 7.1f
C12 ccb vss 7.1f
C13 cca fn 0.02f
C14 ccb fp 2e-17
C15 cs cca 3f
C16 ccb cs 3f
.ends ota

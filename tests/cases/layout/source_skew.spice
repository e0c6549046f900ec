* the same two errors exchanged: gate-to-drain off by 0.03 fF, source-to-drain by 0.05 fF the other way
C0 inp fn 1.63f
C1 inn fp 1.6f
C2 inp fp 0.01f
C3 inn fn 0.01f
C4 cs fn 2.6f
C5 cs fp 2.65f
C6 cca vss 7f
C7 ccb vss 7f

* side A gate-to-drain coupling 0.05 fF over its mirror, source couplings off by 0.03 fF the other way
C0 inp fn 1.65f
C1 inn fp 1.6f
C2 inp fp 0.01f
C3 inn fn 0.01f
C4 cs fn 2.6f
C5 cs fp 2.63f
C6 cca vss 7f
C7 ccb vss 7f

* side B Cc plate couples 0.04 fF more to its own drain than side A does, gate and source couplings equal
C0 inp fn 1.6f
C1 inn fp 1.6f
C2 cs fn 2.6f
C3 cs fp 2.6f
C4 cca fn 0.01f
C5 ccb fp 0.05f
C6 cca fp 0.002f
C7 ccb fn 0.002f

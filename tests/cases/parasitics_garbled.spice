* hand-written extraction for the per-pin capacitance tests
.subckt core rf lo_ip lo_in lo_qp lo_qn vss
C0 lo_ip__a vss 2f
C1 vss lo_ip__b 1e-15
C2 lo_ip__a lo_in 1.0f
C3 lo_qp lo_ip__b 0.5f
C4 lo_in__x vss 3ZZ
C5 lo_qp vss 4e-15
C6 lo_qn vss 5e-15
C7 lo_qn__t1 lo_qn__t2 9f
C8 rf lo_qn 0.25f
C9 rf__n2 vss 6f
C10 lo_qn lo_qp 0.1f
R0 lo_ip__a lo_ip__b 3.2
R1 lo_ip lo_ip__a 4.1
R2 lo_in lo_in__x 2.5
R3 lo_qn lo_qn__t1 1.7
R4 lo_qn__t1 lo_qn__t2 6.3
R5 rf rf__n2 8.0
.ends core

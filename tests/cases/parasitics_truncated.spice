* hand-written extraction for the per-pin capacitance tests
.subckt core rf lo_ip lo_in lo_qp lo_qn vss
C0 lo_ip__a vss 2f
C1 vss lo_ip__b 1e-15
C2 lo_ip__a lo_in 1.0f
C3 lo_qp lo_ip__b 0.5f
C4 lo_in__x vss 3fF
C5 lo_qp vss 4e-15
C6 lo_qn vss 5e-15

.subckt rx_pi_capture d ck q qb vdd vss
xdff d ck qb vdd vss rx_pi_dff
xq qb q vdd vss rx_pi_inv
.ends rx_pi_capture

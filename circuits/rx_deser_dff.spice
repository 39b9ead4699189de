.subckt rx_deser_dff d q ck ckb vdd vss
xmaster d m ckb ck vdd vss rx_deser_latch
xslave m q ck ckb vdd vss rx_deser_latch
.ends rx_deser_dff

* The cells of bench offset
* rx_slicer
.subckt rx_slicer inp inn clk q qb vdd vss
.ends

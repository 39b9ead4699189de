* The cells of bench eye
* rx_fir, extracted by the project
* rx_fir
.subckt rx_fir in out vdd vss
.ends
* rx_ref
.subckt rx_ref a vdd vss
.ends

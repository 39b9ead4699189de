.subckt rx_term pad vdd vss
* Each leg is four 400 ohm strips in parallel to keep the current near
* 0.4 mA/um. The head term is 59 ohm a strip, counted in the length.
xrup vdd pad vss sky130_fd_pr__res_high_po w=5.73 l=5.77 m=4 mult=4     $ 100 ohm at tt (325 ohm/sq, kit table res_sheet)
xrdn pad vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77 m=4 mult=4
.ends rx_term

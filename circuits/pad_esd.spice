.subckt pad_esd pad vdd vss
* The kit's ESD diode devices are used, not the plain junction diodes, whose models
* hide a series resistance near 1e-9 ohm. With one of those on each side of the pad
* the operating point was 0.35 mV off and the trapezoidal rule took 12 Newton
* iterations a time point.
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=45.5 perim=72.6    $ 1.3 x 35 um stripe, 69 fF at 0.9 V tt, the model counts 1.54 times the drawn area
xup pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=45.5 perim=72.6    $ 1.3 x 35 um stripe, 44 fF at 0.9 V tt
cpad pad vss 90f       $ estimated pad metal and bond-area load, brings the pad to 200 fF at tt
.ends pad_esd

.subckt pad_esd pad vdd vss
xdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=70 perim=74      $ 2 x 35 um stripe, 69 fF at 0.9 V tt
xup pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=70 perim=74      $ 2 x 35 um stripe, 44 fF at 0.9 V tt
cpad pad vss 90f       $ estimated pad metal and bond-area load, brings the pad to 200 fF at tt
.ends pad_esd

.include rx_pi_inv.spice
.include rx_pi_nand2.spice
.include rx_pi_nor2.spice
.include rx_pi_aoi22.spice

.subckt rx_pi_decode code5 code4 code3 code2 code1 code0
+ sa0b sa1b sa2b sa3b sb0b sb1b sb2b sb3b
+ toa1 toa2 toa3 toa4 toa5 toa6 toa7 toa8 tob1 tob2 tob3 tob4 tob5 tob6 tob7 tob8 vdd vss

* CODE COMPLEMENTS
xi5 code5 code5b vdd vss rx_pi_inv
xi4 code4 code4b vdd vss rx_pi_inv
xi3 code3 code3b vdd vss rx_pi_inv
xi2 code2 code2b vdd vss rx_pi_inv
xi1 code1 code1b vdd vss rx_pi_inv
xi0 code0 code0b vdd vss rx_pi_inv

* LEG B SELECT
* Leg B carries the odd phase of the octant, 45 degrees plus 90 times code[5:4]
xnb0 code5b code4b sb0b vdd vss rx_pi_nand2
xnb1 code5b code4 sb1b vdd vss rx_pi_nand2
xnb2 code5 code4b sb2b vdd vss rx_pi_nand2
xnb3 code5 code4 sb3b vdd vss rx_pi_nand2

* LEG A SELECT
* Leg A carries the even phase, 90 degrees times (code[5:4] + code3), so it moves on only while its weight is zero
xand43 code4 code3 nand43 vdd vss rx_pi_nand2
xi43 nand43 and43 vdd vss rx_pi_inv
xm0 code4 code3 code4b code3b m0 vdd vss rx_pi_aoi22
xm1 code5 and43 code5b nand43 m1 vdd vss rx_pi_aoi22
xim0 m0 m0b vdd vss rx_pi_inv
xim1 m1 m1b vdd vss rx_pi_inv
xna0 m1b m0b sa0b vdd vss rx_pi_nand2
xna1 m1b m0 sa1b vdd vss rx_pi_nand2
xna2 m1 m0b sa2b vdd vss rx_pi_nand2
xna3 m1 m0 sa3b vdd vss rx_pi_nand2

* FOLDED WEIGHT
* Odd octants count code[2:0] down, so one unit moves per code step and none at an octant change
xw2 code2 code3 code2b code3b fold2 vdd vss rx_pi_aoi22
xw1 code1 code3 code1b code3b fold1 vdd vss rx_pi_aoi22
xw0 code0 code3 code0b code3b fold0 vdd vss rx_pi_aoi22

* THERMOMETER
* therm_bN is low when fold[2:0] >= N
xn10 fold1 fold0 nand10 vdd vss rx_pi_nand2
xa10 nand10 and10 vdd vss rx_pi_inv
xr10 fold1 fold0 nor10 vdd vss rx_pi_nor2
xo10 nor10 or10 vdd vss rx_pi_inv
xt1 fold2 or10 toa1 vdd vss rx_pi_nor2
xt2 fold2 fold1 toa2 vdd vss rx_pi_nor2
xt3 fold2 and10 toa3 vdd vss rx_pi_nor2
xt4 fold2 toa4 vdd vss rx_pi_inv
xt5 fold2 or10 toa5 vdd vss rx_pi_nand2
xt6 fold2 fold1 toa6 vdd vss rx_pi_nand2
xt7 fold2 and10 toa7 vdd vss rx_pi_nand2

* UNIT STEERING
* Units 1 to 7 go to leg B when their thermometer bit is set. Unit 8 follows code3 alone.
xs8 code3 toa8 vdd vss rx_pi_inv
xb1 toa1 tob1 vdd vss rx_pi_inv
xb2 toa2 tob2 vdd vss rx_pi_inv
xb3 toa3 tob3 vdd vss rx_pi_inv
xb4 toa4 tob4 vdd vss rx_pi_inv
xb5 toa5 tob5 vdd vss rx_pi_inv
xb6 toa6 tob6 vdd vss rx_pi_inv
xb7 toa7 tob7 vdd vss rx_pi_inv
xb8 toa8 tob8 vdd vss rx_pi_inv

.ends rx_pi_decode

.include rx_pi_inv.spice
.include rx_pi_nand2.spice
.include rx_pi_nand3.spice
.include rx_pi_nor2.spice
.include rx_pi_nor3.spice
.include rx_pi_aoi21.spice
.include rx_pi_oai21.spice
.include rx_pi_aoi22.spice

.subckt rx_pi_decode g5 g4 g3 g2 g1 g0 gb5 gb4 gb3 gb2 gb1 gb0
+ sa0b sa1b sa2b sa3b sb0b sb1b sb2b sb3b
+ toa1 toa2 toa3 toa4 toa5 toa6 toa7 toa8 tob1 tob2 tob3 tob4 tob5 tob6 tob7 tob8 vdd vss

* Every output is one or two gates from the registered Gray code, so it settles well inside the
* period that the second rank gives it.

* LEG B SELECT
* Leg B carries 45 degrees plus 90 times the quadrant, whose Gray code is g5 g4.
xsb0 gb5 gb4 sb0b vdd vss rx_pi_nand2
xsb1 gb5 g4 sb1b vdd vss rx_pi_nand2
xsb2 g5 g4 sb2b vdd vss rx_pi_nand2
xsb3 g5 gb4 sb3b vdd vss rx_pi_nand2

* LEG A SELECT
* Leg A carries 90 times (quadrant plus octant parity) degrees. Octants run 000 001 011 010 110 111 101 100
* in g5 g4 g3, and A changes only where it holds no unit.
xsa0 gb4 gb3 sa0b vdd vss rx_pi_nand2
xsa1 gb5 g3 sa1b vdd vss rx_pi_nand2
xsa2 g4 gb3 sa2b vdd vss rx_pi_nand2
xsa3 g5 g3 sa3b vdd vss rx_pi_nand2

* THERMOMETER
* The reflected Gray code g2 g1 g0 is already the weight folded by octant parity, so unit N sits on
* leg B when its binary value is N or more.
xt1 gb2 gb1 gb0 tob1 vdd vss rx_pi_nand3
xt1b g2 g1 g0 toa1 vdd vss rx_pi_nor3
xt2 gb2 gb1 tob2 vdd vss rx_pi_nand2
xt2b g2 g1 toa2 vdd vss rx_pi_nor2
xt3 gb1 g0 gb2 tob3 vdd vss rx_pi_oai21
xt3b g1 gb0 g2 toa3 vdd vss rx_pi_aoi21
xt4 gb2 tob4 vdd vss rx_pi_inv
xt4b g2 toa4 vdd vss rx_pi_inv
xt5 g1 gb0 gb2 tob5 vdd vss rx_pi_aoi21
xt5b gb1 g0 g2 toa5 vdd vss rx_pi_oai21
xt6 gb2 g1 tob6 vdd vss rx_pi_nor2
xt6b g2 gb1 toa6 vdd vss rx_pi_nand2
xt7 gb2 g1 g0 tob7 vdd vss rx_pi_nor3
xt7b g2 gb1 gb0 toa7 vdd vss rx_pi_nand3

* UNIT 8
* Unit 8 sits on leg B in odd octants, whose parity is g5 ^ g4 ^ g3.
xp54 g5 g4 gb5 gb4 odd54 vdd vss rx_pi_aoi22
xp54b odd54 odd54b vdd vss rx_pi_inv
xt8 odd54 g3 odd54b gb3 tob8 vdd vss rx_pi_aoi22
xt8b odd54 gb3 odd54b g3 toa8 vdd vss rx_pi_aoi22

.ends rx_pi_decode

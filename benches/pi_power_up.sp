pi_power_up: rx_pi clock start from a ramped supply with no start state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/rx_pi.spice
.include ../circuits/rx_clkbuf.spice
.include ../circuits/rx_slicer.spice
.include ../circuits/rx_deser.spice
.include ../circuits/rx_ref.spice
.param vdd=1.8

* CASES
* code_level 0 sends code 0, 1 sends code 42 (Gray 63, every bit high). The forwarded clocks
* start at clock_start, and rx_core's reset is released 2 ns later, as in the lane.
.param code_level=0
.param clock_start=0.1n
.param release={clock_start + 2n}

* SUPPLY
* Every block of the die, the logic's outputs included, ramps from 0 V, so the die is unpowered
* at t = 0 and no register holds a chosen state.
vsupply vdd_rx 0 pwl(0 0 1n {vdd})

* FORWARDED CLOCKS
* Rail to rail from the other die, stopped at the rails until clock_start.
vck_i ck_i_src 0 pulse(0 {vdd} {clock_start} 60p 60p 440p 1n)
vck_q ck_q_src 0 pulse(0 {vdd} {clock_start + 250p} 60p 60p 440p 1n)
vck_ib ck_ib_src 0 pulse({vdd} 0 {clock_start} 60p 60p 440p 1n)
vck_qb ck_qb_src 0 pulse({vdd} 0 {clock_start + 250p} 60p 60p 440p 1n)
rck_i ck_i_src ck_i 100
rck_q ck_q_src ck_q 100
rck_ib ck_ib_src ck_ib 100
rck_qb ck_qb_src ck_qb 100

* RESET AND CODE FROM RX_CORE
* Reset rises with the supply, as a power-on reset would, and falls with an 80 ps edge.
vrst rst_src 0 pwl(0 0 1n {vdd} {release} {vdd} {release + 80p} 0)
rrst rst_src rst 1k
vcode code_src 0 pwl(0 0 1n {vdd*code_level})
rcode0 code_src code0 1k
rcode1 code_src code1 1k
rcode2 code_src code2 1k
rcode3 code_src code3 1k
rcode4 code_src code4 1k
rcode5 code_src code5 1k

* REFERENCES AND TRIMS
* thr 20 and every trim at 16, as in the pi bench.
rthr5 thr5 0 1k
rthr4 thr4 vdd_rx 1k
rthr3 thr3 0 1k
rthr2 thr2 vdd_rx 1k
rthr1 thr1 0 1k
rthr0 thr0 0 1k
xrx_ref thr5 thr4 thr3 thr2 thr1 thr0 vref vthr line_dc vdd_rx 0 rx_ref
rvin vin vthr 10k
rtrim4 trim4 vdd_rx 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* INTERPOLATOR AND ITS LOADS
xrx_pi ck_i ck_q ck_ib ck_qb code5 code4 code3 code2 code1 code0 rst clk clkb vdd_rx 0 rx_pi
xrx_clkbuf clk clkb clk_even clk_odd vdd_rx 0 rx_clkbuf
xsl_de vref vin clk_even trim4 trim3 trim2 trim1 trim0 d_even d_evenb vdd_rx 0 rx_slicer
xsl_ee vthr vin clk_even trim4 trim3 trim2 trim1 trim0 e_even e_evenb vdd_rx 0 rx_slicer
xsl_do vref vin clk_odd trim4 trim3 trim2 trim1 trim0 d_odd d_oddb vdd_rx 0 rx_slicer
xsl_eo vthr vin clk_odd trim4 trim3 trim2 trim1 trim0 e_odd e_oddb vdd_rx 0 rx_slicer
xrx_deser d_even e_even d_odd e_odd clk_even clk_odd
+ dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 eq7 eq6 eq5 eq4 eq3 eq2 eq1 eq0
+ clk250 clk125 vdd_rx 0 rx_deser

* LOGIC LOAD
cdq7 dq7 0 10f
cdq6 dq6 0 10f
cdq5 dq5 0 10f
cdq4 dq4 0 10f
cdq3 dq3 0 10f
cdq2 dq2 0 10f
cdq1 dq1 0 10f
cdq0 dq0 0 10f
ceq7 eq7 0 10f
ceq6 eq6 0 10f
ceq5 eq5 0 10f
ceq4 eq4 0 10f
ceq3 eq3 0 10f
ceq2 eq2 0 10f
ceq1 eq1 0 10f
ceq0 eq0 0 10f
cclk250 clk250 0 10f
cclk125 clk125 0 10f

.options method=trap reltol=1e-3 gmin=1e-11 rshunt=1e10

.control
set num_threads=1
let tstop = 24n

foreach level 0 1
  foreach late 0 1
    if $level = 0
      alterparam code_level=0
      set code = 0
    else
      alterparam code_level=1
      set code = 42
    end
    if $late = 0
      alterparam clock_start=0.1n
      let tclock = 0.1n
      set start = early
    else
      alterparam clock_start=2n
      let tclock = 2n
      set start = late
    end
    reset
    save v(ck_i) v(clk_even) v(rst) v(vdd_rx) v(xrx_pi.sa0b) v(xrx_pi.sa1b) v(xrx_pi.sa2b) v(xrx_pi.sa3b) v(xrx_pi.sb0b) v(xrx_pi.sb1b) v(xrx_pi.sb2b) v(xrx_pi.sb3b) v(xrx_pi.toa1) v(xrx_pi.toa2) v(xrx_pi.toa3) v(xrx_pi.toa4) v(xrx_pi.toa5) v(xrx_pi.toa6) v(xrx_pi.toa7) v(xrx_pi.toa8) v(xrx_pi.tob1) v(xrx_pi.tob2) v(xrx_pi.tob3) v(xrx_pi.tob4) v(xrx_pi.tob5) v(xrx_pi.tob6) v(xrx_pi.tob7) v(xrx_pi.tob8)
    tran 10p $&tstop
    rusage trantime
    let vmid = v(vdd_rx)[length(time)-1]/2
    let stop_ns = time[length(time)-1]*1e9
    echo "stop_ns_code{$code}_$start = $&stop_ns"

    * FIRST EDGES
    * A missing edge fails its measure, and the expressions that use it void the run.
    meas tran trelease when v(rst)=$&vmid fall=1 > /dev/null
    meas tran tfirst when v(clk_even)=$&vmid rise=1 > /dev/null
    meas tran tafter when v(clk_even)=$&vmid rise=1 td=$&trelease > /dev/null
    let from_clocks_ns = (tfirst - tclock)*1e9
    let from_release_ns = (tafter - trelease)*1e9
    echo "clk_from_clocks_ns_code{$code}_$start = $&from_clocks_ns"
    echo "clk_from_release_ns_code{$code}_$start = $&from_release_ns"

    * CLOCK AT THE END
    * Rising edges of clk_even in the last 10 ns, and their phase after ck_i.
    let n = length(time)
    let above = v(clk_even) gt vmid
    let window = time gt (stop_ns*1n - 10n)
    let rising = above[1,n-1] gt above[0,n-2]
    let rises = floor(mean(rising*window[1,n-1])*(n-1) + 0.5)
    echo "clk_edges_last_10ns_code{$code}_$start = $&rises"
    meas tran tlast when v(clk_even)=$&vmid rise=last > /dev/null
    meas tran tck when v(ck_i)=$&vmid rise=last > /dev/null
    let lag = tlast - tck
    let phase_ps = (lag - 1n*floor(lag/1n))*1e12
    echo "clk_phase_ps_code{$code}_$start = $&phase_ps"

    * STEERING STATE AT THE END
    * The state decoded as the code it steers, and the number of selects low on each leg
    * (exactly one is legal).
    let weight = 0
    foreach unit 1 2 3 4 5 6 7
      let weight = weight + (v(xrx_pi.tob$unit)[n-1] gt vmid)
    end
    let odd = v(xrx_pi.tob8)[n-1] gt vmid
    let complement = 0
    foreach unit 1 2 3 4 5 6 7 8
      let complement = complement + ((v(xrx_pi.toa$unit)[n-1] gt vmid) eq (v(xrx_pi.tob$unit)[n-1] gt vmid))
    end
    let selects_a = 0
    let selects_b = 0
    let quadrant = 0
    let leg_a = 0
    foreach index 0 1 2 3
      let selects_a = selects_a + (v(xrx_pi.sa{$index}b)[n-1] lt vmid)
      let selects_b = selects_b + (v(xrx_pi.sb{$index}b)[n-1] lt vmid)
      let quadrant = quadrant + $index*(v(xrx_pi.sb{$index}b)[n-1] lt vmid)
      let leg_a = leg_a + $index*(v(xrx_pi.sa{$index}b)[n-1] lt vmid)
    end
    let code_end = 8*(2*quadrant + odd) + weight + odd*(7 - 2*weight)
    let leg_a_expected = quadrant + odd - 4*floor((quadrant + odd)/4)
    let legal = (selects_a eq 1)*(selects_b eq 1)*(complement eq 0)*(leg_a eq leg_a_expected)
    echo "steering_code_code{$code}_$start = $&code_end"
    echo "steering_legal_code{$code}_$start = $&legal"
    destroy all
  end
end
.endc
.end

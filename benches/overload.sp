* kaoina recovery from a twice full-scale input, both polarities, and a full-scale step
.include ../cells/kaoina.spice

* supply ramp, shared by the three copies
vdd vdd 0 pwl(0 0 20u {vdd})

* chop clock at 400 kHz and the mode pin, low for the unchopped mode
vclk clock_source 0 pulse(0 {vdd} 20u 5n 5n 1.245u 2.5u)
vchop chop_source 0 0
rclk_pos clock_source clk_pos 1k
rchop_pos chop_source chop_pos 1k
rclk_neg clock_source clk_neg 1k
rchop_neg chop_source chop_neg 1k
rclk_step clock_source clk_step 1k
rchop_step chop_source chop_step 1k

* Three copies of the front end, each with its own bridge, REF and bench current. The drive
* in series with each bridge output steps at 300 us with 1 us edges and is released at 500 us.
* Copies pos and neg take 20 mV either way, twice full scale, and copy step takes 10 mV.

* copy pos
vbr_pos br_pos 0 pwl(0 0 20u {vdd})
rb1_pos br_pos bp_pos 5k
rb2_pos bp_pos 0 5k
rb3_pos br_pos bn_pos 5k
rb4_pos bn_pos 0 5k
vsp_pos inp_pos bp_pos pwl(0 0 300u 0 301u 10m 500u 10m 501u 0)
vsn_pos inn_pos bn_pos pwl(0 0 300u 0 301u -10m 500u -10m 501u 0)
vref_pos refs_pos 0 pwl(0 0 20u {vdd/2})
rref_pos refs_pos ref_pos 100
ib_pos ibias_pos 0 pwl(0 0 20u 0 40u 2u)
rib_pos ibias_pos 0 100meg
cl_pos out_pos 0 5p
xdut_pos vdd 0 inp_pos inn_pos ref_pos ibias_pos out_pos clk_pos chop_pos kaoina

* copy neg
vbr_neg br_neg 0 pwl(0 0 20u {vdd})
rb1_neg br_neg bp_neg 5k
rb2_neg bp_neg 0 5k
rb3_neg br_neg bn_neg 5k
rb4_neg bn_neg 0 5k
vsp_neg inp_neg bp_neg pwl(0 0 300u 0 301u -10m 500u -10m 501u 0)
vsn_neg inn_neg bn_neg pwl(0 0 300u 0 301u 10m 500u 10m 501u 0)
vref_neg refs_neg 0 pwl(0 0 20u {vdd/2})
rref_neg refs_neg ref_neg 100
ib_neg ibias_neg 0 pwl(0 0 20u 0 40u 2u)
rib_neg ibias_neg 0 100meg
cl_neg out_neg 0 5p
xdut_neg vdd 0 inp_neg inn_neg ref_neg ibias_neg out_neg clk_neg chop_neg kaoina

* copy step
vbr_step br_step 0 pwl(0 0 20u {vdd})
rb1_step br_step bp_step 5k
rb2_step bp_step 0 5k
rb3_step br_step bn_step 5k
rb4_step bn_step 0 5k
vsp_step inp_step bp_step pwl(0 0 300u 0 301u 5m 500u 5m 501u 0)
vsn_step inn_step bn_step pwl(0 0 300u 0 301u -5m 500u -5m 501u 0)
vref_step refs_step 0 pwl(0 0 20u {vdd/2})
rref_step refs_step ref_step 100
ib_step ibias_step 0 pwl(0 0 20u 0 40u 2u)
rib_step ibias_step 0 100meg
cl_step out_step 0 5p
xdut_step vdd 0 inp_step inn_step ref_step ibias_step out_step clk_step chop_step kaoina

.control
set num_threads=1
save v(out_pos) v(ref_pos) v(inp_pos) v(inn_pos) v(out_neg) v(ref_neg) v(inp_neg) v(inn_neg)
save v(out_step) v(ref_step) v(inp_step) v(inn_step)
tran 0.1u 800u 0 0.2u

let output_pos = v(out_pos) - v(ref_pos)
let input_pos = v(inp_pos) - v(inn_pos)
let output_neg = v(out_neg) - v(ref_neg)
let input_neg = v(inp_neg) - v(inn_neg)
let output_step = v(out_step) - v(ref_step)
let input_step = v(inp_step) - v(inn_step)
set wr_singlescale
set wr_vecnames
wrdata overload_waves.txt output_pos input_pos output_neg input_neg output_step input_step
.endc
.end

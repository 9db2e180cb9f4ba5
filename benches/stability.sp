* kaoina loop gains, each loop broken at its op-amp's inverting input
.include ../cells/kaoina.spice

vdd vdd 0 {vdd}

* chop clock at 400 kHz and the mode pin, low for the unchopped mode
vclk clock_source 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)
vchop chop_source 0 0
rclk_a clock_source clk_a 1k
rchop_a chop_source chop_a 1k
rclk_b clock_source clk_b 1k
rchop_b chop_source chop_b 1k
rclk_c clock_source clk_c 1k
rchop_c chop_source chop_c 1k

* Three copies of the front end, each with its own bridge and bench sources. Each break is
* a series voltage source, positive on the amplifier side, and a shunt current source on the
* network side; both are zero at DC, and the two AC runs use one kind at a time.

* copy a: A1 and A2 broken between the network's FBP, FBN and the core's
vbridge_a bridge_a 0 {vdd}
rbr1_a bridge_a inp_a 5k
rbr2_a inp_a 0 5k
rbr3_a bridge_a inn_a 5k
rbr4_a inn_a 0 5k
vref_a refsrc_a 0 {vdd/2}
rref_a refsrc_a ref_a 100
ibias_a ibias_a 0 2u
ribias_a ibias_a 0 100meg
xcore_a vdd 0 ibias_a inp_a inn_a a1_amp a2_amp outp_a outn_a vbp_a vbc_a clk_a chop_a core
xa3_a vdd 0 difp_a difn_a out_a vbp_a vbc_a opamp
xnetwork_a outp_a outn_a a1_net a2_net difp_a difn_a out_a ref_a 0 network
cload_a out_a 0 5p
xroutes_a 0 outp_a outn_a a1_net a2_net difp_a difn_a out_a vbp_a vbc_a routes
vbreak_a1 a1_amp a1_net dc 0 ac 0
ibreak_a1 0 a1_net dc 0 ac 0
vbreak_a2 a2_amp a2_net dc 0 ac 0
ibreak_a2 0 a2_net dc 0 ac 0

* copy b: A3 as a follower, OUT back to its INN pin, R4 and 5 pF still on OUT
vbridge_b bridge_b 0 {vdd}
rbr1_b bridge_b inp_b 5k
rbr2_b inp_b 0 5k
rbr3_b bridge_b inn_b 5k
rbr4_b inn_b 0 5k
vref_b refsrc_b 0 {vdd/2}
rref_b refsrc_b ref_b 100
ibias_b ibias_b 0 2u
ribias_b ibias_b 0 100meg
xcore_b vdd 0 ibias_b inp_b inn_b fbp_b fbn_b outp_b outn_b vbp_b vbc_b clk_b chop_b core
xa3_b vdd 0 difp_b a3_amp a3_net vbp_b vbc_b opamp
xnetwork_b outp_b outn_b fbp_b fbn_b difp_b difn_b a3_net ref_b 0 network
cload_b a3_net 0 5p
xroutes_b 0 outp_b outn_b fbp_b fbn_b difp_b difn_b a3_net vbp_b vbc_b routes
vbreak_a3 a3_amp a3_net dc 0 ac 0
ibreak_a3 0 a3_net dc 0 ac 0

* copy c: A3 in its own loop, broken between DIFN and its INN pin
vbridge_c bridge_c 0 {vdd}
rbr1_c bridge_c inp_c 5k
rbr2_c inp_c 0 5k
rbr3_c bridge_c inn_c 5k
rbr4_c inn_c 0 5k
vref_c refsrc_c 0 {vdd/2}
rref_c refsrc_c ref_c 100
ibias_c ibias_c 0 2u
ribias_c ibias_c 0 100meg
xcore_c vdd 0 ibias_c inp_c inn_c fbp_c fbn_c outp_c outn_c vbp_c vbc_c clk_c chop_c core
xa3_c vdd 0 difp_c a3_loop_amp out_c vbp_c vbc_c opamp
xnetwork_c outp_c outn_c fbp_c fbn_c difp_c a3_loop_net out_c ref_c 0 network
cload_c out_c 0 5p
xroutes_c 0 outp_c outn_c fbp_c fbn_c difp_c a3_loop_net out_c vbp_c vbc_c routes
vbreak_a3_loop a3_loop_amp a3_loop_net dc 0 ac 0
ibreak_a3_loop 0 a3_loop_net dc 0 ac 0

.control
save v(a1_amp) v(a1_net) v(a2_amp) v(a2_net) v(a3_amp) v(a3_net) v(a3_loop_amp) v(a3_loop_net)
save i(vbreak_a1) i(vbreak_a2) i(vbreak_a3) i(vbreak_a3_loop)
set filetype=ascii

* series voltage injection, A1 and A2 together in common mode
alter @vbreak_a1[acmag] = 1
alter @vbreak_a2[acmag] = 1
alter @vbreak_a3[acmag] = 1
alter @vbreak_a3_loop[acmag] = 1
ac dec 40 1 1g
write loop_voltage.raw

* shunt current injection
alter @vbreak_a1[acmag] = 0
alter @vbreak_a2[acmag] = 0
alter @vbreak_a3[acmag] = 0
alter @vbreak_a3_loop[acmag] = 0
alter @ibreak_a1[acmag] = 1
alter @ibreak_a2[acmag] = 1
alter @ibreak_a3[acmag] = 1
alter @ibreak_a3_loop[acmag] = 1
ac dec 40 1 1g
write loop_current.raw
.endc
.end

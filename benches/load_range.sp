* kaoina A3 loop gain against the load on OUT
.include ../cells/kaoina.spice

vdd vdd 0 {vdd}

* chop clock at 400 kHz and the mode pin, low for the unchopped mode
vclk clock_source 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)
vchop chop_source 0 0
rclk_b clock_source clk_b 1k
rchop_b chop_source chop_b 1k
rclk_c clock_source clk_c 1k
rchop_c chop_source chop_c 1k

* Copies b and c of the stability bench: A3 as a follower into R4 and the load, and A3 in its
* own loop broken between DIFN and its INN pin. The load is stepped in the control section.

* copy b: A3 as a follower, OUT back to its INN pin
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

* copy c: A3 in its own loop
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
set num_threads=1
set filetype=ascii
save v(a3_amp) v(a3_net) v(a3_loop_amp) v(a3_loop_net) i(vbreak_a3) i(vbreak_a3_loop)

* loads in pF
foreach load 0.5 1 2 3 5 7 10 15 20 30 50 100
  alter cload_b = {$load * 1e-12}
  alter cload_c = {$load * 1e-12}

* series voltage injection
  alter @ibreak_a3[acmag] = 0
  alter @ibreak_a3_loop[acmag] = 0
  alter @vbreak_a3[acmag] = 1
  alter @vbreak_a3_loop[acmag] = 1
  ac dec 40 1 1g
  set name = "loop_voltage_{$load}p.raw"
  write $name

* shunt current injection
  alter @vbreak_a3[acmag] = 0
  alter @vbreak_a3_loop[acmag] = 0
  alter @ibreak_a3[acmag] = 1
  alter @ibreak_a3_loop[acmag] = 1
  ac dec 40 1 1g
  set name = "loop_current_{$load}p.raw"
  write $name
end
.endc
.end

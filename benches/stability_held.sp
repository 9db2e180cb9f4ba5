* kaoina loop gains of A1 and A2 with the clock stopped in phase 2
* Template for kaoina.held, which fills the lines that begin with *@ and runs it twice: a
* transient that leaves the clock generator in phase 2, then the operating point and the loop
* gains with the transient's last point as nodesets.
*@header
*@cells
*@nodeset
*@solver

vdd vdd 0 {vdd}

* CLK stopped low and CHOP high
* The operating point and the ac runs take the dc values. The transient starts unchopped,
* where the phases are set from the pin, then raises CHOP and gives CLK one pulse, so that
* the divider toggles once and HALF is left high, which selects phase 2.
vclk clock_source 0 dc 0 pwl(0 0 1u 0 1.005u {vdd} 1.5u {vdd} 1.505u 0)
rclk clock_source clk 1k
vchop chop_source 0 dc {vdd} pwl(0 0 0.5u 0 0.505u {vdd})
rchop chop_source chop 1k

* front end around the core
* Each break is a series voltage source, positive on the amplifier side, and a shunt
* current source on the network side, so R2, Cf, Rg and the gate all stay in the loop.
vbridge bridge 0 {vdd}
rbr1 bridge inp 5k
rbr2 inp 0 5k
rbr3 bridge inn 5k
rbr4 inn 0 5k
vref refsrc 0 {vdd/2}
rref refsrc ref 100
ibias ibias 0 2u
ribias ibias 0 100meg
xcore vdd 0 ibias inp inn a1_amp a2_amp outp outn vbp vbc clk chop core
xa3 vdd 0 difp difn out vbp vbc opamp
xnetwork outp outn a1_net a2_net difp difn out ref 0 network
xroutes 0 outp outn a1_net a2_net difp difn out vbp vbc routes
cload out 0 5p
vbreak_a1 a1_amp a1_net dc 0 ac 0
ibreak_a1 0 a1_net dc 0 ac 0
vbreak_a2 a2_amp a2_net dc 0 ac 0
ibreak_a2 0 a2_net dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
*@mode

if settle_only
  * settling transient, only its last 50 ns kept
  * ngspice solves a transient's operating point with a source's dc value where one is
  * given, so CHOP's is set low here as at time 0.
  alter vchop dc = 0
  save all
  tran 10n 5u 4.95u 10n
  write settle.raw
else
  * held phase
  * The loop runs are written only when the operating point holds phase 2, so that
  * kaoina.held fails on a missing file otherwise.
  save v(a1_amp) v(a1_net) v(a2_amp) v(a2_net) i(vbreak_a1) i(vbreak_a2)
  save v(xcore.p1) v(xcore.p2) v(xcore.half) v(vdd)
  op
  write held_op.raw v(xcore.p1) v(xcore.p2) v(xcore.half) v(vdd)
  let p1_share = v(xcore.p1) / v(vdd)
  let p2_share = v(xcore.p2) / v(vdd)
  if p2_share > 0.95 & p1_share < 0.05

    * series voltage injection, A1 and A2 together in common mode
    alter @vbreak_a1[acmag] = 1
    alter @vbreak_a2[acmag] = 1
    ac dec 40 1 1g
    write loop_voltage.raw

    * shunt current injection
    alter @vbreak_a1[acmag] = 0
    alter @vbreak_a2[acmag] = 0
    alter @ibreak_a1[acmag] = 1
    alter @ibreak_a2[acmag] = 1
    ac dec 40 1 1g
    write loop_current.raw
  else
    echo "stability_held: the operating point is not in phase 2"
  end
end
.endc
.end

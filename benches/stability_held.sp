* kaoina loop gains of A1 and A2 with the clock stopped in phase 2
.include ../cells/kaoina.spice

* KLU, because Sparse meets singular pivots in the chopped front end's operating point
.options klu

vdd vdd 0 {vdd}

* CLK stopped low and CHOP high
* A stopped divider may rest in either state, and .op alone settles it anywhere, so the
* divider's output is set high, which selects phase 2, and the phases are read back.
vclk clock_source 0 0
rclk clock_source clk 1k
vchop chop_source 0 {vdd}
rchop chop_source chop 1k
.nodeset v(xcore.half)={vdd}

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
save v(a1_amp) v(a1_net) v(a2_amp) v(a2_net) i(vbreak_a1) i(vbreak_a2) v(xcore.p1) v(xcore.p2) v(vdd)
set filetype=ascii

* held phase
* The loop runs are written only when the operating point holds phase 2, so the post
* script fails on a missing file otherwise.
op
let p1_share = v(xcore.p1) / v(vdd)
let p2_share = v(xcore.p2) / v(vdd)
echo "held_p1_share = $&p1_share"
echo "held_p2_share = $&p2_share"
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
.endc
.end

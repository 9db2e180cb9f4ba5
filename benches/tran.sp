* kaoina transient: power-up, 1 kHz signal and 20 kHz common-mode tone
.include ../cells/kaoina.spice

* KLU, because Sparse meets singular pivots in the chopped front end's operating point
.options klu

* supply ramp
vdd vdd 0 pwl(0 0 20u {vdd})

* bridge, four 5 kOhm arms on their own source
vbr br 0 pwl(0 0 20u {vdd})
rb1 br bp 5k
rb2 bp 0 5k
rb3 br bn 5k
rb4 bn 0 5k

* common-mode tone and differential signal
* input_offset adds a DC input offset for the swing check at slow_cold
.param input_offset=0
vtp bp tp sin(0 100m 20k)
vtn bn tn sin(0 100m 20k)
vsp inp tp sin({input_offset/2} 5m 1k)
vsn inn tn sin({-input_offset/2} -5m 1k)

* reference and bias current
vref refs 0 pwl(0 0 20u {vdd/2})
rref refs ref 100
* The bench current rises only after the supply: an ideal sink would pull IBIAS far
* below ground through its 100 MOhm while the diode is still off.
ib ibias 0 pwl(0 0 20u 0 40u 2u)
rib ibias 0 100meg

cl out 0 5p

* chop clock at 400 kHz and the mode pin, low for the unchopped mode
vclk clock_source 0 pulse(0 {vdd} 20u 5n 5n 1.245u 2.5u)
vchop chop_source 0 0
rclk clock_source clk 1k
rchop chop_source chop 1k

xdut vdd 0 inp inn ref ibias out clk chop kaoina

.control
save v(vdd) v(out) v(ref) v(inp) v(inn) v(xdut.xa3.source) v(xdut.xa3.tail)
tran 0.5u 1.25m 0 0.5u

* waveforms for the post script, read from 250 us on: one 1 kHz period and 20 tone periods
let output = v(out) - v(ref)
let input = v(inp) - v(inn)
let common = (v(inp) + v(inn)) / 2
set wr_singlescale
set wr_vecnames
wrdata tran_waves.txt output input common

* A3 tail headroom over the window
* A meas whose window lies beyond the last time point returns zero without an error,
* so the end time is checked before the margins are printed. Meas lines go to /dev/null,
* where signoff cannot take them for figures.
let stop_time = time[length(time) - 1]
let cascode_vsd = 1000 * (v(xdut.xa3.source) - v(xdut.xa3.tail))
let tail_vsd = 1000 * (v(vdd) - v(xdut.xa3.source))
let cascode_min = 1e30
let tail_min = 1e30
meas tran cascode_min min cascode_vsd from=0.25m to=1.25m > /dev/null
meas tran tail_min min tail_vsd from=0.25m to=1.25m > /dev/null
if stop_time < 1.249m
  echo "tran: transient stopped at $&stop_time s"
else
  if cascode_min < 1e29
    echo "a3_cascode_vsd_mv = $&cascode_min"
  else
    echo "tran: cascode margin not measured"
  end
  if tail_min < 1e29
    echo "a3_tail_vsd_mv = $&tail_min"
  else
    echo "tran: tail margin not measured"
  end
end
.endc

.end

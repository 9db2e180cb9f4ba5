* kaoina chopped offset, one mismatch sample, and its drift to 125 C at the cold corners
.include ../cells/kaoina.spice

* KLU, with 1 fF from every node to ground. KLU reuses the pivot order of its last full
* factorization and catches only an exactly zero pivot, so at a clock edge a small pivot let a
* Newton update run past 1e10 V and the run stopped on the NaN that followed. The shunt puts
* C/h on every diagonal, which grows as a failed step is cut, and 1 fF is below the wiring of
* any drawn net. Sparse, which had run those cases, missed the operating point of some samples.
* Trapezoidal steps with some damping, because gear stopped on the clock generator's edges.
.options klu method=trap xmu=0.45 cshunt=1e-15

vdd vdd 0 {vdd}

* bridge at rest, on its own source
vbr br 0 {vdd}
rb1 br inp 5k
rb2 inp 0 5k
rb3 br inn 5k
rb4 inn 0 5k

* reference and bias current
vref refs 0 {vdd/2}
rref refs ref 100
ib ibias 0 2u
rib ibias 0 100meg

cl out 0 5p

* chop clock, 400 kHz from 1 us unless a row or make target sets it
* The operating point is the unchopped one (CHOP low holds phase 1 and HALF), so the run
* starts settled and only the change to chopping has to settle before the window.
.param duty=0.5 clock_period=2.5u
.csparam clock_period={clock_period}
vclk clock_source 0 pulse(0 {vdd} 1u 5n 5n {duty*clock_period - 5n} {clock_period})
rclk clock_source clk 1k
vchop chop_source 0 pwl(0 0 5n {vdd})
rchop chop_source chop 1k

xdut vdd 0 inp inn ref ibias out clk chop kaoina

.control
save v(out) v(ref) v(xdut.xcore.p1) v(xdut.xcore.p2) i(vdd)
let cold = $temp

* offset over one chop period, 40 us (eight closed-loop time constants) after chopping starts
* The window spans two CLK periods at any duty and any CLK rate, so it holds whole
* periods of both phases. A meas keeps its old value when it fails, so each one is preset
* and the end time checked.
let window_start = 41.0025u
let window_stop = window_start + 2 * clock_period
let tran_stop = window_stop + 0.1u
tran 2n $&tran_stop 0 50n
let stop_time = time[length(time) - 1]
let output = v(out) - v(ref)
let start_out = abs(output[0])
let start_idd = -i(vdd)[0]
let mean_out = 1e30
let high_out = 1e30
let low_out = 1e30
let p1_mean = 1e30
let p2_mean = 1e30
let idd = 1e30
meas tran mean_out avg output from=$&window_start to=$&window_stop > /dev/null
meas tran high_out max output from=$&window_start to=$&window_stop > /dev/null
meas tran low_out min output from=$&window_start to=$&window_stop > /dev/null
meas tran p1_mean avg v(xdut.xcore.p1) from=$&window_start to=$&window_stop > /dev/null
meas tran p2_mean avg v(xdut.xcore.p2) from=$&window_start to=$&window_stop > /dev/null
meas tran idd avg i(vdd) from=$&window_start to=$&window_stop > /dev/null
let offset_cold = 1e6 * mean_out / 100
let ripple = 1e3 * (high_out - low_out)
let p1_share = p1_mean / (p1_mean + p2_mean)

* A failed operating point would start the run from an unpowered circuit, so the first
* point must already draw the bias and hold OUT near REF.
let cold_ok = 0
if start_idd < 20u | start_out > 0.5
  echo "chop_offset: no settled operating point, $&start_idd A and OUT $&start_out V from REF at 0 s"
else
  if stop_time < tran_stop - 1n | mean_out > 1e29 | high_out > 1e29 | low_out > 1e29 | p1_mean > 1e29
    echo "chop_offset: transient stopped at $&stop_time s or a measure failed"
  else
    * A clock that never left phase 1 would pass as a plain unchopped offset.
    if p1_share < 0.4 | p1_share > 0.6
      echo "chop_offset: phase 1 holds $&p1_share of the window, so the amplifier is not chopping"
    else
      let cold_ok = 1
      let held_offset = 1e6 * output[0] / 100
      echo "offset_uv = $&offset_cold"
      echo "held_offset_uv = $&held_offset"
      echo "ripple_mv = $&ripple"
      echo "phase1_share = $&p1_share"
      if idd < 1e29
        let idd_ua = -1e6 * idd
        echo "idd_ua = $&idd_ua"
      else
        echo "chop_offset: mean supply current not measured"
      end
    end
  end
end

* drift, the same sample rerun at 125 C, as a magnitude
* Vectors belong to the plot of their run, so the first offset and temperature are kept
* in variables across the second transient.
set first_offset = "$&offset_cold"
set first_temp = "$&cold"
let draw = @n.xdut.xa3.xm1.nsg13_hv_pmos[delvto]
set first_draw = "$&draw"
if cold < 0 & cold_ok > 0
  option temp=125
  tran 2n $&tran_stop 0 50n
  let stop_time = time[length(time) - 1]
  let output = v(out) - v(ref)
  let start_idd = -i(vdd)[0]
  let mean_hot = 1e30
  meas tran mean_hot avg output from=$&window_start to=$&window_stop > /dev/null
  let offset_hot = 1e6 * mean_hot / 100
  * One device's mismatch draw, read at both temperatures, shows that the rerun kept
  * the sample.
  let draw_change = abs(@n.xdut.xa3.xm1.nsg13_hv_pmos[delvto] - ($first_draw))
  if start_idd < 20u | stop_time < tran_stop - 1n | mean_hot > 1e29
    echo "chop_offset: at 125 C no operating point, or the transient stopped at $&stop_time s or its measure failed"
  else
    if draw_change > 1e-9
      echo "chop_offset: the sample's mismatch draw changed at 125 C"
    else
      let drift = abs(offset_hot - ($first_offset)) / (125 - ($first_temp))
      echo "offset_hot_uv = $&offset_hot"
      echo "drift_uv_per_c = $&drift"
    end
  end
end
.endc

.end

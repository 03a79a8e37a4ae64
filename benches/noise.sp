quasi-diff fourteen-slice chain, common-electrode steps over the scan period
.param windows=1
.include chain.sp

* the valid channels' errors are small residues of a slow decay, whose
* discretisation at 100 ns steps moved the least suppression by 0.012 dB
* against 25 ns (report "Fourteen-slice chain study"), so this deck halves
* the chain's limit
.param t_max=50n
.param k_cycles=8
.param ce_step=0.1 ce_edge=20n
.param t_step=5n
.param t_first={t_edge + t_int}

.csparam k_cycles={k_cycles}
.csparam period={period}
.csparam t_first={t_first}
.csparam t_step={t_step}
.csparam t_max={t_max}
.csparam landing_to_sample_ns={1e9*(2*t_nov + t_int - ce_edge/2)}
.csparam t_stop={t_first + k_cycles*period + t_step}

* the step read by sample m (1 to K) lands (m - 1)/K of a period after its
* cycle's reset opening, moved a period earlier where that is not before the
* sample; signs alternate, and sample 0 sees no step. The control section
* writes the corners of the K steps into the PWL of Vce, so that each is a
* breakpoint.
.csparam t_reset={t_reset}
.csparam t_window={2*t_nov + t_int}
.csparam ce_step={ce_step}
.csparam ce_edge={ce_edge}
Vce ce 0 pwl(0 0 1 0)

* a breakpoint at every sample
Vmark mark 0 pulse(0 {vdd} {t_first} 1n 1n {period/2} {period})

* tx held, so that only the common-electrode steps move the chain
Vtx tx 0 0
xpanel rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx8 rx9 rx10 rx11 rx12 rx13 rx14
+ tx tx tx tx tx tx tx tx tx tx tx tx tx tx tx ce 0 panel

.control
set num_threads=1
optran 1 1 1 0 0 0

if k_cycles lt 8
  echo Error: k_cycles is $&k_cycles, fewer than eight landing times
  quit 1
end

setcs qd_root = $ROOT
source $ROOT/cal/cf.ngspice

* from the middle of the edge of the step that lands at the reset opening
print landing_to_sample_ns

* the subframe counter and the steps live in the const plot, which every
* plot sees
save out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14
setplot const

* corners of the common-electrode steps, as time and level pairs
let ce_points = vector(4*k_cycles + 4)
let ce_points[0] = 0
let ce_points[1] = 0
let m = 1
while m le k_cycles
  let shift = (m - 1)*period/k_cycles
  if shift ge t_window
    let shift = shift - period
  end
  let landing = m*period + t_reset + shift
  let before = ce_step*(m - 1 - 2*floor((m - 1)/2))
  let after = ce_step*(m - 2*floor(m/2))
  let ce_points[4*m - 2] = landing
  let ce_points[4*m - 1] = before
  let ce_points[4*m] = landing + ce_edge
  let ce_points[4*m + 1] = after
  let m = m + 1
end
let ce_points[4*k_cycles + 2] = t_stop + period
let ce_points[4*k_cycles + 3] = ce_points[4*k_cycles + 1]

let finished = 0
let subframe = 1
while subframe le 2
  alterparam subframe = $&subframe
  reset
  option reltol = $&reltol
  alter @vce[pwl] = ce_points

  * a failed operating point or step ends the analysis early without an
  * error, and a missing vector fails the comparison
  let const.finished = 0
  setplot new
  tran $&t_step $&t_stop 0 $&t_max
  if length(time) gt 1 & time[length(time) - 1] ge t_stop - t_step
    let const.finished = 1
  end
  if finished eq 0
    echo Error: the transient did not reach its end
    quit 1
  end
  linearize
  let index = floor((t_first + period*vector(k_cycles + 1))/t_step + 0.5)
  if abs(time[index[k_cycles]] - t_first - k_cycles*period) gt 1e-12
    echo Error: the sample times are not on the $&t_step grid
    quit 1
  end

  * error of each sample against sample 0, per channel
  let worst = vector(14)
  let rms = vector(14)
  let channel = 1
  while channel le 14
    let wave = v(out$&channel)
    let errors = vector(k_cycles)
    let cycle = 1
    while cycle le k_cycles
      let errors[cycle - 1] = wave[index[cycle]] - wave[index[0]]
      let cycle = cycle + 1
    end
    let worst[channel - 1] = vecmax(abs(errors))
    let rms[channel - 1] = sqrt(mean(errors*errors))
    let channel = channel + 1
  end

  * the conventional channel is the one on VREF
  let conventional = 1 + 13*(subframe - 1)
  let conventional_mv = 1000*worst[conventional - 1]
  print conventional_mv
  if conventional_mv lt 10
    echo Error: the conventional channel moved by only $&conventional_mv mV
    quit 1
  end

  let channel = 8 - 7*(subframe - 1)
  let last = channel + 6
  while channel le last
    echo subframe $&subframe channel $&channel
    let suppression_db = 20*log10(worst[conventional - 1]/worst[channel - 1])
    let suppression_rms_db = 20*log10(rms[conventional - 1]/rms[channel - 1])
    print suppression_db suppression_rms_db
    let channel = channel + 1
  end
  let const.subframe = subframe + 1
end
.endc

.end

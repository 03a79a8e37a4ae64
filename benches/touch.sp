quasi-diff fourteen-slice chain, single touches in segments separated by resets
.param windows=4
.include chain.sp
.param tx_edge=10n
.param t_step=5n

.csparam period={period}
.csparam t_sample={t_edge + t_int}
.csparam t_settled={t_edge + 4*t_int}
.csparam t_step={t_step}
.csparam t_max={t_max}
.csparam edge_to_sample_ns={1e9*(t_int - tx_edge/2)}
.csparam t_stop={t_edge + 4*t_int + 2*period + t_step}

* tx rises t_nov after the mux has moved and falls t_nov after the reset has
* closed; segment s runs from the middle of its reset to the middle of the next
Vtx tx 0 pulse(0 {vdd} {t_edge} {tx_edge} {tx_edge} {period + t_nov - t_edge - tx_edge} {period})
.func segment(t) {floor((t - t_reset/2)/period)}

* on the measured chain's panel the first subframe touches channels 1, 8 and
* 14 in segments 0, 1 and 2, the second channels 14, 7 and 1; a touched
* line's TXU holds still
.param segment1={2*(subframe - 1)}
.param segment7={2*subframe - 3}
.param segment8={3 - 2*subframe}
.param segment14={2*(2 - subframe)}
Btxu1 txu1 0 V = v(tx)*(1 - (abs(segment(time) - segment1) < 0.5))
Btxu7 txu7 0 V = v(tx)*(1 - (abs(segment(time) - segment7) < 0.5))
Btxu8 txu8 0 V = v(tx)*(1 - (abs(segment(time) - segment8) < 0.5))
Btxu14 txu14 0 V = v(tx)*(1 - (abs(segment(time) - segment14) < 0.5))

* a breakpoint at both samples of every segment
Vmark mark 0 pulse(0 {vdd} {t_edge + t_int} 1n 1n {3*t_int - 2n} {period})

* common electrode quiet; the reference chain's panel is never touched
Vce ce 0 0
xpanel rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx8 rx9 rx10 rx11 rx12 rx13 rx14
+ txu1 tx tx tx tx tx txu7 txu8 tx tx tx tx tx txu14 tx ce 0 panel
xreference_panel rrx1 rrx2 rrx3 rrx4 rrx5 rrx6 rrx7 rrx8 rrx9 rrx10 rrx11 rrx12 rrx13 rrx14
+ tx tx tx tx tx tx tx tx tx tx tx tx tx tx tx ce 0 panel

* the untouched reference chain in the same transient, so that the touch
* signals, its differences from the touched chain, are taken on one set of
* time points and do not depend on where a step ends near a switching edge
xreference rrx1 rrx2 rrx3 rrx4 rrx5 rrx6 rrx7 rrx8 rrx9 rrx10 rrx11 rrx12 rrx13 rrx14
+ rout1 rout2 rout3 rout4 rout5 rout6 rout7 rout8 rout9 rout10 rout11 rout12 rout13 rout14
+ vdd vref ibias_supply txb rst sel_left sel_right ofs3 ofs2 ofs1 ofs0 cft2 cft1 cft0 chain
.nodeset v(rrx1)={vref} v(rrx2)={vref} v(rrx3)={vref} v(rrx4)={vref} v(rrx5)={vref}
+ v(rrx6)={vref} v(rrx7)={vref} v(rrx8)={vref} v(rrx9)={vref} v(rrx10)={vref}
+ v(rrx11)={vref} v(rrx12)={vref} v(rrx13)={vref} v(rrx14)={vref}
.nodeset v(rout1)={vref} v(rout2)={vref} v(rout3)={vref} v(rout4)={vref} v(rout5)={vref}
+ v(rout6)={vref} v(rout7)={vref} v(rout8)={vref} v(rout9)={vref} v(rout10)={vref}
+ v(rout11)={vref} v(rout12)={vref} v(rout13)={vref} v(rout14)={vref}

.control
set num_threads=1
optran 1 1 1 0 0 0

setcs qd_root = $ROOT
source $ROOT/cal/cf.ngspice

* from the middle of the tx edge
print edge_to_sample_ns

* touch signals at T and 4T of each segment, the measured chain less its
* reference; run state lives in the const plot, which every plot sees
save out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14
+ rout1 rout2 rout3 rout4 rout5 rout6 rout7 rout8 rout9 rout10 rout11 rout12 rout13 rout14
setplot const
let finished = 0
let signal = vector(42)
let signal_settled = vector(42)
let subframe = 1
while subframe le 2
  alterparam subframe = $&subframe
  reset
  option reltol = $&reltol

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
  let index = floor((t_sample + period*vector(3))/t_step + 0.5)
  let settled = floor((t_settled + period*vector(3))/t_step + 0.5)
  if abs(time[settled[2]] - t_settled - 2*period) gt 1e-12
    echo Error: the sample times are not on the $&t_step grid
    quit 1
  end

  * slot 14 s + channel - 1 of segment s
  let slot = 0
  while slot lt 42
    let channel = 1 + slot - 14*floor(slot/14)
    let wave = v(out$&channel) - v(rout$&channel)
    let const.signal[slot] = wave[index[floor(slot/14)]]
    let const.signal_settled[slot] = wave[settled[floor(slot/14)]]
    let slot = slot + 1
  end

  let conventional = 1 + 13*(subframe - 1)
  let nearest = 8 - (subframe - 1)
  let farthest = 14 - 13*(subframe - 1)
  let reference = signal[conventional - 1]
  let reference_mv = 1000*abs(signal_settled[conventional - 1])
  print reference_mv
  if reference_mv lt 5
    echo Error: the conventional channel's touch signal is only $&reference_mv mV
    quit 1
  end

  let segment = 0
  while segment le 2
    let victim = conventional*(segment eq 0) + nearest*(segment eq 1) + farthest*(segment eq 2)
    let slot = 14*segment + victim - 1
    echo subframe $&subframe touch on channel $&victim
    let settling_pct = 100*abs(signal[slot] - signal_settled[slot])/abs(signal_settled[slot])
    print settling_pct
    if segment gt 0
      let match_db = abs(20*log10(abs(signal[slot]/reference)))
      print match_db
    end

    * every untouched valid channel against the touched one, both at T
    let channel = 8 - 7*(subframe - 1)
    let last = channel + 6
    while channel le last
      if channel ne victim
        echo subframe $&subframe touch on channel $&victim, channel $&channel
        let crosstalk_pct = 100*signal[14*segment + channel - 1]/signal[slot]
        print crosstalk_pct
      end
      let channel = channel + 1
    end
    let segment = segment + 1
  end
  let const.subframe = subframe + 1
end
.endc

.end

Atrevo outgate with REF lost in bypass, LOR raised and bypass cleared

.option method=trap klu

* CLOCKS AND EVENTS
* EN and BYP rise together, so the REF branch opens at once and CLKOUT follows REF from its third
* edge (k = 2). REF stops high at edge k = 3 in case h and low after edge k = 2 in case l. The
* watchdog flags LOR at the fourth FB edge, three FB periods or more after the last REF edge, so LOR
* rises 3.3 REF periods after the stop in case h (3.8 in case l). BYP clears with LOR in case h and
* 2 ns after it in case l. In case r REF keeps running and LOR rises just after a CKR rising edge,
* the race that must not end in a runt.
.param tref=11.428571n tckv=357.142857p tedge0=2n
.param tlor={tedge0 + 6.3*tref} tlor_r={tedge0 + 6*tref + 150p}
.param tbyp_h={tlor} tbyp_l={tlor + 2n} tbyp_r={tlor_r + 3n}
.param tfrom={tedge0 + 2.25*tref} tend={tlor + 16n}
.csparam tref={tref}
.csparam tckv={tckv}
.csparam tfrom={tfrom}
.csparam tend={tend}
.csparam tbyp_h={tbyp_h}
.csparam tbyp_l={tbyp_l}
.csparam tbyp_r={tbyp_r}
.csparam mid={vdd_lv/2}

* SUPPLY AND SHARED CONTROLS
VD vddd 0 {vdd_lv}
VRST rstn_src 0 pwl(0 0 0.5n 0 0.55n {vdd_lv})
RRST rstn_src rstn 100
VEN en_src 0 pwl(0 0 1n 0 1.05n {vdd_lv})
REN en_src en 100

* CLOCK SOURCES
* Each case gets its own kit driver, so both clocks arrive with a real cell's edges. The CKV
* buf_4 with 15 fF stands for the d2s output stage (4u/2u) and its net estimate. CKV starts as a
* 50 % pulse, since a sine would set the duty by the buffer's threshold.
VCKV ckv_src 0 pulse(0 {vdd_lv} 0.2n 20p 20p {tckv/2 - 20p} {tckv})
VCKR ckr_src 0 pulse(0 {vdd_lv} {tedge0 - 25p} 50p 50p {tref/2 - 50p} {tref})

* CASE H: REF STOPS HIGH
VHOLD_h hold_h 0 pwl(0 0 {tedge0 + 3.25*tref} 0 {tedge0 + 3.25*tref + 50p} {vdd_lv})
xckr_h ckr_h ckr_src hold_h vddd 0 sg13g2_or2_1
xckv_h ckv_h ckv_src vddd 0 sg13g2_buf_4
CCKV_h ckv_h 0 15f
VBYP_h byp_h_src 0 pwl(0 0 1n 0 1.05n {vdd_lv} {tbyp_h} {vdd_lv} {tbyp_h + 50p} 0)
RBYP_h byp_h_src byp_h 100
VLOR_h lor_h_src 0 pwl(0 0 {tlor} 0 {tlor + 50p} {vdd_lv})
RLOR_h lor_h_src lor_h 100
xgate_h ckv_h ckr_h en byp_h rstn lor_h clkout_h vddd 0 outgate

* CASE L: REF STOPS LOW
VRUN_l run_l 0 pwl(0 {vdd_lv} {tedge0 + 2.75*tref} {vdd_lv} {tedge0 + 2.75*tref + 50p} 0)
xckr_l ckr_l ckr_src run_l vddd 0 sg13g2_and2_1
xckv_l ckv_l ckv_src vddd 0 sg13g2_buf_4
CCKV_l ckv_l 0 15f
VBYP_l byp_l_src 0 pwl(0 0 1n 0 1.05n {vdd_lv} {tbyp_l} {vdd_lv} {tbyp_l + 50p} 0)
RBYP_l byp_l_src byp_l 100
VLOR_l lor_l_src 0 pwl(0 0 {tlor} 0 {tlor + 50p} {vdd_lv})
RLOR_l lor_l_src lor_l 100
xgate_l ckv_l ckr_l en byp_l rstn lor_l clkout_l vddd 0 outgate

* CASE R: REF RUNS WHEN LOR RISES
xckr_r ckr_r ckr_src vddd vddd 0 sg13g2_and2_1
xckv_r ckv_r ckv_src vddd 0 sg13g2_buf_4
CCKV_r ckv_r 0 15f
VBYP_r byp_r_src 0 pwl(0 0 1n 0 1.05n {vdd_lv} {tbyp_r} {vdd_lv} {tbyp_r + 50p} 0)
RBYP_r byp_r_src byp_r 100
VLOR_r lor_r_src 0 pwl(0 0 {tlor_r} 0 {tlor_r + 50p} {vdd_lv})
RLOR_r lor_r_src lor_r 100
xgate_r ckv_r ckr_r en byp_r rstn lor_r clkout_r vddd 0 outgate

* 50 steps a CKV period, for the pulse edges
.tran 2p {tend} 0 7p

* PULSES AND HANDOVER
* Every CLKOUT crossing from the last REF pulse before the stop to the end is taken in turn. A failed
* measure keeps its old value, so a time that does not rise voids the run and no figure is printed.
* A case with no whole pulse after the stop prints no pulse figure.
* A case runs when the crossings from 10 CKV periods after BYP clears to the end number two per CKV
* period, within one period. The shortest pulse of the last 10 CKV periods is printed as well, to
* tell the handover from the steady VCO path.
.control
set num_threads=1
run
let period = tckv
if tref < tckv
  let period = tref
end
let valid = 1
let measured = 1
let runs = 1
let worst = tend
foreach case h l r
  let tbyp = tbyp_$case
  let window = tbyp + 10*tckv
  let edge_last = -1
  meas tran edge_last when v(clkout_$case)=$&mid cross=LAST td=$&tfrom
  if edge_last < tfrom
    echo "error: case $case has no CLKOUT crossing after the stop"
    let valid = 0
  end
  let count = 0
  let narrow = tend
  let steady = tend
  let pulses = 0
  let steady_pulses = 0
  let edge = -1
  let k = 1
  while valid = 1
    let edge_old = edge
    meas tran edge when v(clkout_$case)=$&mid cross=$&k td=$&tfrom
    if edge <= edge_old
      echo "error: crossing $&k of case $case was not measured"
      let valid = 0
      break
    end
    if k > 1
      let pulses = pulses + 1
      if edge - edge_old < narrow
        let narrow = edge - edge_old
      end
      if edge_old > tend - 10*tckv
        let steady_pulses = steady_pulses + 1
        if edge - edge_old < steady
          let steady = edge - edge_old
        end
      end
    end
    if edge > window
      let count = count + 1
    end
    if edge >= edge_last
      break
    end
    let k = k + 1
  end
  let expected = 2*(tend - window)/tckv
  let case_runs = 0
  if abs(count - expected) <= 2
    let case_runs = 1
  end
  if case_runs = 0
    let runs = 0
  end
  if narrow < worst
    let worst = narrow
  end
  let case_ratio = narrow/period
  let steady_ratio = steady/period
  if pulses = 0
    echo "error: case $case has no whole CLKOUT pulse after the stop"
    let measured = 0
  end
  if valid = 1
    echo "ref_lost_runs_$case = $&case_runs"
    echo "ref_lost_crossings_$case = $&count"
    echo "ref_lost_expected_$case = $&expected"
    if pulses > 0
      echo "ref_lost_min_pulse_ratio_$case = $&case_ratio"
    end
    if steady_pulses > 0
      echo "steady_min_pulse_ratio_$case = $&steady_ratio"
    end
  end
end
let ratio = worst/period
if valid = 1
  echo "ref_lost_runs = $&runs"
  if measured = 1
    echo "ref_lost_min_pulse_ratio = $&ratio"
  end
end
.endc

.end

D latch sizing bench
.include corner.spice
.include cell.spice

* SUPPLIES
vpwr vpwr 0 {supply}
vgnd vgnd 0 0

* GATE AND D SEQUENCE
* Seven phases of 2 ns with 50 ps edges. GATE is high in phases 0, 1, 3, 5 and 6. D sets Q
* through the open latch in phase 1 (rise) and phase 6 (fall), GATE sets it in phase 3 (fall)
* and phase 5 (rise). Phases 2 and 4 hold 1 and 0 while D toggles three times, starting
* 0.5 ns after GATE falls.
vgate gate vgnd pwl(0 {supply} 4n {supply} 4.05n 0 6n 0 6.05n {supply} 8n {supply} 8.05n 0
+ 10n 0 10.05n {supply})
vd d vgnd pwl(0 0 2n 0 2.05n {supply} 4.5n {supply} 4.55n 0 5n 0 5.05n {supply}
+ 5.5n {supply} 5.55n 0 8.5n 0 8.55n {supply} 9n {supply} 9.05n 0 9.5n 0 9.55n {supply}
+ 12n {supply} 12.05n 0)

* CELL UNDER TEST
* Q carries 5 fF, about two inputs of the kit's _1 cells with their wire.
xlatch d gate vgnd vgnd vpwr vpwr q epsom_hd__latp_1
cq q vgnd 5f

* WRITE MARGINS
* Every copy stores the opposite of its new D at the operating point, with GATE high. D turns
* over at 1 ns and back at 3.5 ns, when every GATE of these copies has closed, so a copy whose
* GATE never closed loses the new value. The _one copies are written with 1, the _zero with 0.
* The short write copies close at 0.5 ns and get one GATE pulse at 2 ns. That pulse rides in
* series on the initial high level, so the control block can alter its width alone.
* The late data copies stay open while D turns over and close a set time after D's midpoint.
vd_one d_one vgnd pwl(0 0 1n 0 1.05n {supply} 3.5n {supply} 3.55n 0)
vd_zero d_zero vgnd pwl(0 {supply} 1n {supply} 1.05n 0 3.5n 0 3.55n {supply})
vshort_init short_init vgnd pwl(0 {supply} 0.5n {supply} 0.52n 0)
vshort short_gate short_init pulse(0 {supply} 2n 20p 20p 980p 100n)
vlate late_gate vgnd pulse({supply} 0 2.015n 20p 20p 100n 200n)
xshort_one d_one short_gate vgnd vgnd vpwr vpwr q_short_one epsom_hd__latp_1
cq_short_one q_short_one vgnd 5f
xshort_zero d_zero short_gate vgnd vgnd vpwr vpwr q_short_zero epsom_hd__latp_1
cq_short_zero q_short_zero vgnd 5f
xlate_one d_one late_gate vgnd vgnd vpwr vpwr q_late_one epsom_hd__latp_1
cq_late_one q_late_one vgnd 5f
xlate_zero d_zero late_gate vgnd vgnd vpwr vpwr q_late_zero epsom_hd__latp_1
cq_late_zero q_late_zero vgnd 5f

.control
set num_threads=1

* BISECTION STATE
* Make every vector that must outlive a transient here, before the first one, so that it
* lives in the constant plot. A vector first made after a tran belongs to that run's plot
* and is gone once the next tran starts a plot of its own.
let longest = 1000p
let pulse_writes = longest
let pulse_fails = 20p
let setup_writes = longest
let setup_fails = 0
let pulse_longest_writes = 0
let setup_longest_writes = 0
let width = longest
let setup = longest
let top = 0
let fall_at = 0
let unread = 0
let attempt = -1

* SEQUENCE
tran 5p 14n 0 5p
let half = supply/2

* delays from the input midpoint, 25 ps into each ramp
meas tran d_to_q_rise trig at=2.025n targ v(q) val=$&half rise=1 td=2n
meas tran gate_to_q_fall trig at=6.025n targ v(q) val=$&half fall=1 td=6n
meas tran gate_to_q_rise trig at=10.025n targ v(q) val=$&half rise=1 td=10n
meas tran d_to_q_fall trig at=12.025n targ v(q) val=$&half fall=1 td=12n

* A measurement that fails leaves no vector, and the unlet keeps an earlier delay from
* standing in for it, so the printed value is empty and the runner rejects it.
set suffix = _ps
foreach delay d_to_q_rise gate_to_q_fall gate_to_q_rise d_to_q_fall
  unlet delay_ps
  let delay_ps = $delay*1e12
  echo "$delay$suffix = $&delay_ps"
end

* settled levels at the end of every phase
* Each error is set to the full miss before its measurement is used, so a phase that
* cannot be read counts as the worst miss.
compose q_want values 0 1 1 0 0 1 0
let q_settle_error = 0
let storage_settle_error = 0
let phase = 0
while phase lt 7
  let settled = (phase + 1)*2n - 10p
  let want = supply*q_want[phase]
  unlet level_q level_m level_m_n
  meas tran level_q find v(q) at=$&settled
  meas tran level_m find v(xlatch.m) at=$&settled
  meas tran level_m_n find v(xlatch.m_n) at=$&settled
  let q_error = 1
  let m_error = 1
  let m_n_error = 1
  let q_error = abs(level_q - want)/supply
  let m_error = abs(level_m - want)/supply
  let m_n_error = abs(level_m_n - (supply - want))/supply
  if q_error gt q_settle_error
    let q_settle_error = q_error
  end
  if m_error gt storage_settle_error
    let storage_settle_error = m_error
  end
  if m_n_error gt storage_settle_error
    let storage_settle_error = m_n_error
  end
  let phase = phase + 1
end
echo "q_settle_error = $&q_settle_error"
echo "storage_settle_error = $&storage_settle_error"

* worst excursion of Q while the latch holds
unlet held_one_low held_zero_high
meas tran held_one_low min v(q) from=4n to=6n
meas tran held_zero_high max v(q) from=8n to=10n
let q_hold_error = 1
let q_hold_error = max(supply - held_one_low, held_zero_high)/supply
echo "q_hold_error = $&q_hold_error"

* WRITE MARGINS
* Two bisections share each transient, one on the GATE pulse width at half supply (the flat
* top plus 20 ps) between 20 ps and the longest, one on the time from D's midpoint to GATE's
* falling midpoint between 0 and the longest. A setting writes when, at 5 ns, both of its
* copies hold Q within 10 % of the new value's rail. The first run tries the longest of each,
* and a figure is printed only if that run wrote and every level of every run was read. It is
* then the shortest setting seen to write.
while attempt lt 8
  if attempt lt 0
    let width = longest
    let setup = longest
  else
    let width = (pulse_fails + pulse_writes)/2
    let setup = (setup_fails + setup_writes)/2
  end
  let top = width - 20p
  let fall_at = 1.025n + setup - 10p
  alter @vshort[pulse] = [ 0 $&supply 2n 20p 20p $&top 100n ]
  alter @vlate[pulse] = [ $&supply 0 $&fall_at 20p 20p 100n 200n ]
  tran 5p 5n 0 5p
  unlet short_one short_zero late_one late_zero
  meas tran short_one find v(q_short_one) at=5n
  meas tran short_zero find v(q_short_zero) at=5n
  meas tran late_one find v(q_late_one) at=5n
  meas tran late_zero find v(q_late_zero) at=5n
  let read = 0
  let read = 1 + 0*(short_one + short_zero + late_one + late_zero)
  if read eq 0
    let unread = unread + 1
  end
  let pulse_written = 0
  let setup_written = 0
  let pulse_written = (short_one gt 0.9*supply)*(short_zero lt 0.1*supply)
  let setup_written = (late_one gt 0.9*supply)*(late_zero lt 0.1*supply)
  if attempt lt 0
    let pulse_longest_writes = pulse_written
    let setup_longest_writes = setup_written
  else
    if pulse_written
      let pulse_writes = width
    else
      let pulse_fails = width
    end
    if setup_written
      let setup_writes = setup
    else
      let setup_fails = setup
    end
  end
  let attempt = attempt + 1
end
if unread gt 0
  echo "sizing: $&unread write margin runs left a level unread"
end
if pulse_longest_writes eq 0
  echo "sizing: the longest GATE pulse does not write"
end
if setup_longest_writes eq 0
  echo "sizing: D turning over the longest setup before GATE falls is not kept"
end
if pulse_longest_writes*(unread eq 0)
  let shortest_write_pulse_ps = pulse_writes*1e12
  echo "shortest_write_pulse_ps = $&shortest_write_pulse_ps"
end
if setup_longest_writes*(unread eq 0)
  let shortest_setup_ps = setup_writes*1e12
  echo "shortest_setup_ps = $&shortest_setup_ps"
end
.endc
.end

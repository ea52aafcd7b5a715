* BISECTION
* The deck sets the full bracket (volts of trial either side of 0) and its number of steps; the
* first window and the window of the second case below are narrower, each with the steps that
* take it to the same 1 mV. Access 0 is a full access that writes a 1. Then the search for the
* neighbours at all 1s and for all 0s, each trial one access, each preceded by the last. The
* first case bisects its window about 0, and the second a window about the first case's
* boundary, since the neighbours' data moves it by a few millivolts. A window that the boundary
* lies outside (every trial resolved the same way) is followed by the full bracket, and the
* source vsearch carries each search's number, since the boundary is read from the last search
* of each case alone: a trial can resolve differently after a run of equal decisions. The step
* goes onto BLT 1 ns after eq falls; the sign of BLT - BLB at WL fall (T5) decides, and a split
* under VDD/6 there fails the run. The steps are cleared while the latches still hold the
* bitlines, since a step cleared during equalise went into VBLP and moved it by 40 mV with the
* neighbours' data.

* WINDOWS
* most boundaries lie within the first window; the second case's boundary lay from 6.5 mV of
* trial below the first's (fs) to 10 mV above it (ff) in the CI run of bab8c42, where a window
* of 8 mV either side missed it 34 times in 40 at ff and cost the full bracket's 8 accesses
let first_half = 0.064
let first_steps = 7
let near_half = 0.016
let near_steps = 5
let half = @vdd[dc]/2
let margin = @vdd[dc]/6
let access = 0
let case = 0
let trial = 0
let low = 0
let high = 0
let moved_low = 0
let moved_high = 0
let step = 0
let tstep = 0
let tclear = 0
let tdecide = 0
let decided = 0
let last = 0
let center = 0
let half_width = 0
let count = 0
let fallback = 0
let searching = 0
let found = 0
let searches = 0

* access 0 and the first trial's start
let tstep = 1n + 1n
* the longest search: both windows missed and followed by the full bracket
let tstop = 1n + (1 + first_steps + near_steps + 2*steps)*20n + 1n
stop when time > $&tstep
tran 50p $&tstop
alter vsignal dc = 0.064
alter vdata dc = 0.3
delete all
let tclear = 1n + 12.8n
stop when time > $&tclear
resume
alter vsignal dc = 0
alter vdata dc = 0
delete all

foreach run 0 1
  let case = $run
  if case = 0
    let center = 0
    let half_width = first_half
    let count = first_steps
  else
    let center = found
    let half_width = near_half
    let count = near_steps
  end
  let fallback = 0
  let searching = 1
  while searching = 1
    let searches = searches + 1
    let low = center - half_width
    let high = center + half_width
    let moved_low = 0
    let moved_high = 0
    let step = 0
    while step lt count
      let access = access + 1
      let trial = (low + high)/2
      let tstep = 1n + access*20n + 1n
      stop when time > $&tstep
      resume
      alter vsignal dc = $&trial
      alter vsearch dc = $&searches
      if case = 0
        alter vdata dc = 0.3
      else
        alter vdata dc = -0.3
      end
      delete all
      let tclear = 1n + access*20n + 12.8n
      stop when time > $&tclear
      resume
      alter vsignal dc = 0
      alter vdata dc = 0
      delete all

      * decision at T5
      let tdecide = 1n + access*20n + 12.5n
      meas tran decided find v(split) at=$&tdecide
      if abs(decided) lt margin
        echo "Error: access $&access has not split by VDD/6 at T5 ($&decided V)"
        quit 1
      end
      if decided gt 0
        let high = trial
        let moved_high = 1
      else
        let low = trial
        let moved_low = 1
      end
      let step = step + 1
    end
    let searching = 0
    if moved_low = 0
      let searching = 1
    end
    if moved_high = 0
      let searching = 1
    end
    if searching = 1
      if fallback = 1
        echo "Error: case $run resolves the same way over the whole bracket"
        quit 1
      end
      let fallback = 1
      let center = 0
      let half_width = bracket
      let count = steps
    end
  end
  let found = (low + high)/2
end

* finish the last access's equalise
let last = 1n + (access + 1)*20n
stop when time > $&last
resume
delete all
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(vdd) v(split) v(signal_step) v(data_step) v(search) v(xcol.blt) v(xcol.blb) v(xcol.xamp.up1) v(xcol.xamp.dn1) v(nbias) v(vblp) v(vsl) v(sae) v(sae2) v(full)
let replica = 1000*(v(xservo.m)[0] - half)
let first = 1000*(v(first)[0] - half)
let second = 1000*(v(second)[0] - half)
echo "replica_mv = $&replica"
echo "threshold_first_mv = $&first"
echo "threshold_second_mv = $&second"

* BISECTION
* The deck sets the bracket (volts of trial either side of 0) and the number of steps.
* Access 0 is a full access that writes a 1. Then the bisection for the neighbours at all
* 1s and for all 0s, each trial one access, each preceded by the last. The step goes onto
* BLT 1 ns after eq falls; the sign of BLT - BLB at WL fall (T5) decides, and a split under
* VDD/6 there fails the run. The steps are cleared while the latches still hold the bitlines,
* since a step cleared during equalise went into VBLP and moved it by 40 mV with the
* neighbours' data.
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

* access 0 and the first trial's start
let tstep = 1n + 1n
let tstop = 1n + (2*steps + 1)*20n + 1n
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
  let low = -bracket
  let high = bracket
  let moved_low = 0
  let moved_high = 0
  let step = 0
  while step lt steps
    let access = access + 1
    let trial = (low + high)/2
    let tstep = 1n + access*20n + 1n
    stop when time > $&tstep
    resume
    alter vsignal dc = $&trial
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
  if moved_low = 0
    echo "Error: case $run resolves high over the whole bracket"
    quit 1
  end
  if moved_high = 0
    echo "Error: case $run resolves low over the whole bracket"
    quit 1
  end
end

* finish the last access's equalise
let last = 1n + (access + 1)*20n
stop when time > $&last
resume
delete all
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(vdd) v(split) v(signal_step) v(data_step) v(xcol.blt) v(xcol.blb) v(xcol.xamp.up1) v(xcol.xamp.dn1) v(nbias) v(vblp) v(vsl) v(sae) v(sae2) v(full)
let replica = 1000*(v(xservo.m)[0] - half)
let first = 1000*(v(first)[0] - half)
let second = 1000*(v(second)[0] - half)
echo "replica_mv = $&replica"
echo "threshold_first_mv = $&first"
echo "threshold_second_mv = $&second"

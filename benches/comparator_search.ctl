* Searches the threshold of COMP against v(inp) - v(inn) in both swap
* states by rewriting VSTAIR before each decision; reads the .csparam
* timing of the deck.
.control
* SEARCH STATE
let count = 2*ndecision
let tstop = tfirst + (count - 1)*tslot + 800n
let level = vector(count)*0
let decision = vector(count)*0
let stair = vector(6*count - 2)*0
let low = vector(2)*0 - span/2
let high = vector(2)*0 + span/2
let lowslot = vector(2)*0 - 1
let highslot = vector(2)*0 - 1
let failed = 0

* SUCCESSIVE APPROXIMATION
* one transient, paused before each level ramp, ndecision slots with SWAP
* low and then ndecision with SWAP high
let k = 0
while k lt count
  let state = 0
  if k ge ndecision
    let state = 1
  end
  let trial = (low[state] + high[state])/2
  let j = k
  while j lt count
    let level[j] = trial
    let j = j + 1
  end

  * STAIRCASE POINTS
  * each level ramps in at mid-slot and has a corner at the read time,
  * so the pause lands exactly there; points already passed never change
  let stair[0] = 0
  let stair[1] = 0.55 + level[0]
  let j = 0
  while j lt count
    if j gt 0
      let stair[6*j - 2] = tfirst + (j - 0.5)*tslot
      let stair[6*j - 1] = 0.55 + level[j - 1]
      let stair[6*j] = tfirst + (j - 0.5)*tslot + tramp
      let stair[6*j + 1] = 0.55 + level[j]
    end
    let stair[6*j + 2] = tfirst + j*tslot + tread
    let stair[6*j + 3] = 0.55 + level[j]
    let j = j + 1
  end
  alter @vstair[pwl] = stair

  * RUN TO THE DECISION
  * COMP is read 770 ns after STROBE rises. The save list goes with the
  * first delete, which no longer matters once the transient has started.
  let tnext = tfirst + k*tslot + tread - 1n
  if k gt 0
    delete all
  end
  stop when time ge $&tnext
  if k = 0
    tran 50n $&tstop 0 200n
  else
    resume
  end
  let now = time[length(time) - 1]
  if now lt tnext or now gt tnext + 2n
    let failed = 1
  end
  let decision[k] = v(comp)[length(time) - 1] gt supply/2

  * HALVE THE INTERVAL
  * unswapped, COMP goes high above the threshold, and swapped it goes low
  let above = decision[k]
  if state = 1
    let above = 1 - decision[k]
  end
  if above = 1
    let high[state] = trial
    let highslot[state] = k
  else
    let low[state] = trial
    let lowslot[state] = k
  end
  let k = k + 1
end

delete all
resume
if time[length(time) - 1] lt tstop - 1n
  let failed = 1
end

* INPUTS AND KICK
* inputs are read 1 ns before STROBE rises
let positive = vector(count)*0
let negative = vector(count)*0
let kickslot = vector(count)*0
let k = 0
while k lt count
  let tbefore = tfirst + k*tslot - 1n
  let tafter = tfirst + k*tslot + 100n
  let vpos = 1e9
  let vneg = 1e9
  let posmax = 1e9
  let posmin = 1e9
  let negmax = 1e9
  let negmin = 1e9
  meas tran vpos find v(inp) at=$&tbefore > /dev/null
  meas tran vneg find v(inn) at=$&tbefore > /dev/null
  meas tran posmax max v(inp) from=$&tbefore to=$&tafter > /dev/null
  meas tran posmin min v(inp) from=$&tbefore to=$&tafter > /dev/null
  meas tran negmax max v(inn) from=$&tbefore to=$&tafter > /dev/null
  meas tran negmin min v(inn) from=$&tbefore to=$&tafter > /dev/null
  if vpos gt 1e8 or vneg gt 1e8 or posmax gt 1e8 or posmin gt 1e8 or negmax gt 1e8 or negmin gt 1e8
    let failed = 1
  end
  let positive[k] = vpos
  let negative[k] = vneg
  let kickslot[k] = max(max(abs(posmax - vpos), abs(posmin - vpos)), max(abs(negmax - vneg), abs(negmin - vneg)))
  let k = k + 1
end

* THRESHOLDS
* each lies between the inputs of its state's last decision below and
* last decision above, and a range end that was never tested fails
let unswapped = 0
let swapped = 0
if lowslot[0] lt 0 or highslot[0] lt 0 or lowslot[1] lt 0 or highslot[1] lt 0
  let failed = 1
else
  let difference = positive - negative
  if difference[lowslot[0]] ge difference[highslot[0]] or difference[lowslot[1]] ge difference[highslot[1]]
    let failed = 1
  end
  let unswapped = (difference[lowslot[0]] + difference[highslot[0]])/2
  let swapped = (difference[lowslot[1]] + difference[highslot[1]])/2
end

* KICK NEAR THRESHOLD
* the kick grows by a few uV for every mV of overdrive, so only the
* decisions within kickspan of their threshold count
let kick = 0
let k = 0
while k lt count
  let threshold = unswapped
  if k ge ndecision
    let threshold = swapped
  end
  if abs(positive[k] - negative[k] - threshold) le kickspan
    let kick = max(kick, kickslot[k])
  end
  let k = k + 1
end

* FIGURES
if failed = 0
  let offset = unswapped*1e3
  let average = (unswapped + swapped)/2*1e3
  let kick = kick*1e3
  echo "offset_mv = $&offset"
  echo "threshold_avg_mv = $&average"
  echo "kick_mv = $&kick"
else
  echo "error: comparator threshold not found"
end
.endc

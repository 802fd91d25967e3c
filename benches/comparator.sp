richold comparator threshold against the OTA follower, both swap states

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 5u
XBIAS ibias nbias vdd 0 richold_bias

* TIMING
.param tslot=1562.5n tfirst=1562.5n tramp=10n tpulse=30n
.param nlevel=17
.param tswap={tfirst + (nlevel - 0.5)*tslot}
.param startlo=-20m steplo=2.5m starthi=-20m stephi=2.5m
.csparam tslot=tslot
.csparam tfirst=tfirst
.csparam nlevel=nlevel
.csparam startlo=startlo
.csparam steplo=steplo
.csparam starthi=starthi
.csparam stephi=stephi
.csparam supply=vdd

* STAIRCASE
* one level a slot, nlevel slots with SWAP low and then nlevel with SWAP
* high. Each level ramps in at mid-slot, where the held value would move.
.func level(j) {j < nlevel ? startlo + steplo*j : starthi + stephi*(j - nlevel)}
.func phase(t) {(t - tfirst + tslot/2)/tslot}
BSTAIR stair 0 V = 0.55 + level(max(floor(phase(time)) - 1, 0)) + (level(max(floor(phase(time)), 0)) - level(max(floor(phase(time)) - 1, 0))) * min(max((phase(time) - floor(phase(time)))*tslot/tramp, 0), 1)
RSTAIR stair stair_in 5k

* OUT FROM THE OTA FOLLOWER
XOTA stair_in inp inp nbias vdd 0 richold_ota
XCOUT inp 0 cap_cmim w=44.7u l=44.7u

* REFERENCE
VREF vref_source 0 0.55
RREF vref_source inn 200

* CONTROLS
VSTROBE strobe_source 0 pulse(0 {vdd} {tfirst} 2n 2n {tpulse} {tslot})
RSTROBE strobe_source strobe 500
VEN en_source 0 pwl(0 0 100n 0 102n {vdd})
REN en_source en 1k
VSWAP swap_source 0 pwl(0 0 {tswap} 0 {tswap + 2n} {vdd})
RSWAP swap_source swap 1k

* COMPARATOR
XCOMP inp inn swap en strobe nbias comp vdd 0 richold_comp
XCLOAD comp 0 cap_cmim w=2.55u l=2.55u

* First-order gear because PSP stops with timestep too small at a strobe
* edge in a few mismatch samples with the default second order. The
* project's vntol of 1e-7 stalled one of 30 samples here, so this bench
* keeps the default.
.options method=gear maxord=1 reltol=1e-4 vntol=1e-6

.control
set num_threads=1
save v(inp) v(inn) v(comp)

* SEARCH STATE
let count = 2*nlevel
let tstop = tfirst + (count - 1)*tslot + 800n
let positive = vector(count)*0
let negative = vector(count)*0
let decision = vector(count)*0
let kick = 0
let failed = 0

* COARSE AND FINE PASS
* the fine pass spans 1.5 coarse steps around each crossing that the
* coarse pass found, and keeps the mismatch sample across the reset
let pass = 0
while pass lt 2
  tran 50n $&tstop

  * DECISIONS
  * inputs are read 1 ns before STROBE rises, COMP 770 ns after it
  let k = 0
  while k lt count
    let tbefore = tfirst + k*tslot - 1n
    let tafter = tfirst + k*tslot + 100n
    let tread = tfirst + k*tslot + 770n
    let vpos = 1e9
    let vneg = 1e9
    let vcomp = 1e9
    meas tran vpos find v(inp) at=$&tbefore > /dev/null
    meas tran vneg find v(inn) at=$&tbefore > /dev/null
    meas tran vcomp find v(comp) at=$&tread > /dev/null
    if vpos gt 1e8 or vneg gt 1e8 or vcomp gt 1e8
      let failed = 1
    end
    let positive[k] = vpos
    let negative[k] = vneg
    let decision[k] = vcomp gt supply/2

    * KICK
    if pass = 1
      let posmax = 1e9
      let posmin = 1e9
      let negmax = 1e9
      let negmin = 1e9
      meas tran posmax max v(inp) from=$&tbefore to=$&tafter > /dev/null
      meas tran posmin min v(inp) from=$&tbefore to=$&tafter > /dev/null
      meas tran negmax max v(inn) from=$&tbefore to=$&tafter > /dev/null
      meas tran negmin min v(inn) from=$&tbefore to=$&tafter > /dev/null
      if posmax gt 1e8 or posmin gt 1e8 or negmax gt 1e8 or negmin gt 1e8
        let failed = 1
      end
      let kick = max(kick, max(abs(posmax - vpos), abs(posmin - vpos)))
      let kick = max(kick, max(abs(negmax - vneg), abs(negmin - vneg)))
    end
    let k = k + 1
  end

  * UNSWAPPED THRESHOLD
  * COMP rises once INP passes INN, and must be low at the first level
  * and high at the last
  let first = -1
  let k = nlevel - 1
  while k ge 0
    if decision[k] = 1
      let first = k
    end
    let k = k - 1
  end
  if first lt 1 or decision[nlevel - 1] = 0
    let failed = 1
    let first = 1
  end
  let unswapped = (positive[first - 1] + positive[first])/2 - (negative[first - 1] + negative[first])/2
  let lostart = startlo + steplo*(first - 1.25)
  let lostep = 1.5*steplo/(nlevel - 1)

  * SWAPPED THRESHOLD
  * COMP falls once INP passes INN
  let first = -1
  let k = count - 1
  while k ge nlevel
    if decision[k] = 0
      let first = k
    end
    let k = k - 1
  end
  if first lt nlevel + 1 or decision[count - 1] = 1
    let failed = 1
    let first = nlevel + 1
  end
  let swapped = (positive[first - 1] + positive[first])/2 - (negative[first - 1] + negative[first])/2
  let histart = starthi + stephi*(first - nlevel - 1.25)
  let histep = 1.5*stephi/(nlevel - 1)

  if pass = 0
    alterparam startlo = $&lostart
    alterparam steplo = $&lostep
    alterparam starthi = $&histart
    alterparam stephi = $&histep
    reset
  end
  let pass = pass + 1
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
  echo "error: comparator threshold not found within the staircase"
end
.endc

.end

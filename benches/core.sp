richold_core bench: channel 0 tracks steps of 0.5 V up and down onto bus A

.param slot=1562.5n

* SUPPLY AND REFERENCE
* Full supply from t = 0 with the channels idle and S_az closed, so the
* operating point is a defined track state.
VDD VDD 0 {vdd}
VREFS REFS 0 0.55
RREF REFS VREF 200

* PHASES
* Each slot tracks first: PH1E falls at the sampling instant 780 ns in,
* PH1 3 ns later, and PH2 rises 4 ns after that until 5 ns into the next
* slot. PH1E and PH1 rise again 10 ns into the next slot.
VPH1E PH1ES 0 PULSE({vdd} 0 780n 2n 2n 789.5n {slot})
VPH1 PH1S 0 PULSE({vdd} 0 783n 2n 2n 786.5n {slot})
VPH2 PH2S 0 PULSE(0 {vdd} 786n 2n 2n 782.5n {slot})
RPH1E PH1ES PH1E 300
RPH1 PH1S PH1 300
RPH2 PH2S PH2 300

* CHANNEL CONTROLS
* PRE0 for one slot from the hold of slot 0, then SEL0 from the hold of
* slot 1; the reference channel stays idle
VPRE PRES 0 PWL(0 0 790n 0 792n {vdd} {slot+790n} {vdd} {slot+792n} 0)
VSEL SELS 0 PWL(0 0 {slot+790n} 0 {slot+792n} {vdd})
RPRE PRES PRE0 300
RSEL SELS SEL0 300
RPRE16 0 PRE16 300
RSEL16 0 SEL16 300

* INPUT
* 0.3 V in slot 2, 0.8 V in slot 3 and 0.3 V in slot 4, each step made in
* the hold before
VSRC SRC 0 PWL(0 0.3 {2*slot+790n} 0.3 {2*slot+792n} 0.8 {3*slot+790n} 0.8 {3*slot+792n} 0.3)
RSRC SRC VIN0 5k

* INITIAL STATE
* Bus A sees only off switches and Ch, so it starts at the input level.
.ic v(A)=0.3

* OTA OUTPUT
VOUT OUTS 0 0.55
ROUT OUTS OUT 100

* TRIM CODE
* neutral code 32
VC5 C5S 0 {vdd}
RC5 C5S CODE5 1k
RC4 0 CODE4 1k
RC3 0 CODE3 1k
RC2 0 CODE2 1k
RC1 0 CODE1 1k
RC0 0 CODE0 1k

XCORE A X OUT VIN0 VREF SEL0 PRE0 SEL16 PRE16 PH1 PH1E PH2 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ VDD 0 richold_core

.options method=gear reltol=1e-5 trtol=7 vntol=1e-7

.control
set num_threads=1
save v(A) v(SRC) v(PH1E)
tran 1n 7812.5n

let failed = 0

* Bus A is judged 1 ns before PH1E has fallen 5% of its swing, because
* from the start of that edge S_az couples it into X and, by Ch, into A.
let high = -1
meas tran high FIND v(PH1E) AT=700n >> measures.log
if high < 0.5
  let failed = 1
end
let start = 0.95 * high
define vmax(first, second) (first + second + abs(first - second)) / 2

* meas prints its result as name = value, which would read as a figure,
* so every meas writes to measures.log instead

* BUS A AT THE SAMPLING INSTANTS AFTER THE STEPS
let error_bus = v(A) - v(SRC)
let settle = 0
let k = 4
while k < 6
  let instant = -1
  meas tran instant WHEN v(PH1E)=$&start FALL=$&k >> measures.log
  if instant < 0
    let failed = 1
  else
    let error = -1
    let instant = instant - 1e-9
    meas tran error FIND error_bus AT=$&instant >> measures.log
    if error = -1
      let failed = 1
    end
    let settle = vmax(settle, abs(error))
  end
  let k = k + 1
end

if failed = 0
  let settle_uv = settle * 1e6
  echo "settle_uv = $&settle_uv"
else
  echo "core bench: a measurement failed"
end
.endc

.end

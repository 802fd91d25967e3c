known comparator for the threshold search
* An ideal comparator samples its decision 1 ns into each STROBE pulse.
* Unswapped, COMP is high when inp - inn passes +1.3 mV; swapped, when it
* stays below -0.7 mV. A 0.4 mV pulse lands on inp 2 ns after each strobe.
.param tslot=1562.5n tfirst=1562.5n tramp=10n tpulse=30n tread=770n
.param ndecision=9 span=40m kickspan=2.5m vdd=1.2
.param tswap={tfirst + (ndecision - 0.5)*tslot}
.csparam tslot=tslot
.csparam tfirst=tfirst
.csparam tramp=tramp
.csparam tread=tread
.csparam ndecision=ndecision
.csparam span=span
.csparam kickspan=kickspan
.csparam supply=vdd

VSTAIR stair 0 pwl(0 0.55 1u 0.55)
VKICK kick 0 pulse(0 0.4m {tfirst + 2n} 1n 1n 20n {tslot})
BINP inp 0 V = V(stair) + V(kick)
VREF inn 0 0.55
VSWAP swap 0 pwl(0 0 {tswap} 0 {tswap + 2n} {vdd})

BDECISION decision 0 V = {vdd} * (V(swap) > 0.6 ? (V(inp) - V(inn) < -0.7m) : (V(inp) - V(inn) > 1.3m))
VSAMPLE sample 0 pulse(0 {vdd} {tfirst} 0.1n 0.1n 1n {tslot})
SSAMPLE decision comp sample 0 sampler
.model sampler sw vt=0.6 vh=0.05 ron=1 roff=1e12
CCOMP comp 0 1p

.control
save v(inp) v(inn) v(comp)
.endc
.include COMPARATOR_SEARCH_CTL
.end

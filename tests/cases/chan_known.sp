known nodes for the channel figures
* Ideal sources stand at every node that the figures read. BUS is 9 uV
* above SRC, 12 uV in the fourth slot, and OUT 4 uV below BUS. The probes
* give 600, 750 and 500 Ohm. In xch TOP dips to 0.25 V below VDD once, and
* the largest steady difference is xfb's OFF against its BOTTOM, 1.25 V.
* VDDC carries 1 uA.
.param slot=1562.5n half=781.25n vdd=1.2

.subckt nodes VDD params: top=1.1 bottom=-0.02 dip=0
VGATE GATE 0 1.0
VTOP TOP 0 PWL(0 {top} {3.2*slot} {top} {3.2*slot+1n} {top-dip} {3.2*slot+6n} {top-dip} {3.2*slot+7n} {top})
VBOTTOM BOTTOM 0 {bottom}
VPASS PASS 0 1.1
VSHADOW SHADOW 0 1.0
VCHAIN CHAIN 0 0.5
VCLAMP CLAMP 0 0.1
VSCLAMP SCLAMP 0 0.1
VOFF OFF 0 1.2
VSTACK STACK 0 0.1
.ends
.subckt cell VDD params: top=1.1 bottom=-0.02 dip=0
XCELL VDD nodes top={top} bottom={bottom} dip={dip}
.ends

VDD VDD 0 {vdd}
VDDC VDD VDDC 0
RIDLE VDDC 0 1.2meg
VPH1 PH1 0 PULSE(0 {vdd} 9n 2n 2n 771.25n {slot})
VPH2 PH2 0 PULSE(0 {vdd} 784.25n 2n 2n 780.25n {slot})
VSEL SEL 0 PWL(0 0 {slot+half+9n} 0 {slot+half+11n} {vdd} {5*slot+half+9n} {vdd} {5*slot+half+11n} 0)
VPRE PRE 0 0
VSRC SRC 0 PWL(0 0.3 {2*slot+half+9n} 0.3 {2*slot+half+11n} 0.8)
VVIN VIN 0 0.3
BBUS BUS 0 V = V(SRC) + 9u + 3u*(time > 3.4*1562.5n && time < 3.6*1562.5n)
BOUT OUT 0 V = V(BUS) - 4u
VP1IN P1IN 0 0.3
VP1BUS P1BUS 0 0.297656250
VP2IN P2IN 0 0.55
VP2BUS P2BUS 0 0.547087379
VP3IN P3IN 0 0.8
VP3BUS P3BUS 0 0.798039216
XCH VDD cell top=1.1 bottom=-0.02 dip=0.15
XFB VDD cell top=1.15 bottom=-0.05 dip=0

.control
save v(VDD) v(SRC) v(BUS) v(OUT) v(VIN) v(SEL) v(PRE) v(PH1) v(PH2) i(VDDC)
+ v(P1IN) v(P1BUS) v(P2IN) v(P2BUS) v(P3IN) v(P3BUS)
+ v(xch.xcell.GATE) v(xch.xcell.TOP) v(xch.xcell.BOTTOM) v(xch.xcell.PASS) v(xch.xcell.SHADOW)
+ v(xch.xcell.CHAIN) v(xch.xcell.CLAMP) v(xch.xcell.SCLAMP) v(xch.xcell.OFF) v(xch.xcell.STACK)
+ v(xfb.xcell.GATE) v(xfb.xcell.TOP) v(xfb.xcell.BOTTOM) v(xfb.xcell.PASS) v(xfb.xcell.SHADOW)
+ v(xfb.xcell.CHAIN) v(xfb.xcell.CLAMP) v(xfb.xcell.SCLAMP) v(xfb.xcell.OFF) v(xfb.xcell.STACK)
tran 5n 10937.5n
.endc
.include CHAN_FIGURES_CTL
.end

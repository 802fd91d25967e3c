known loops for the loop-gain measurement
* Each loop is an inverting amplifier of DC gain a0 with real poles p1 to
* p3, closed from its output X back to its input through the probes. The
* bump loop adds a 200 MHz resonant path of gain 3 that lifts the loop gain
* back above unity far beyond its crossover.
.subckt loop REF params: a0=1000 p1=1e3 p2=1e7 p3=1e12 bump=0
VPROBE X INN dc 0 ac 1
IPROBE REF X dc 0 ac 0
E1 N1 REF REF INN {a0}
R1 N1 N2 1k
C1 N2 REF {1/(6.283185307179586e3*p1)}
E2 N3 REF N2 REF 1
R2 N3 N4 1k
C2 N4 REF {1/(6.283185307179586e3*p2)}
E4 R1 REF REF INN {bump}
L4 R1 R2 0.8u
C4 R2 R3 0.79p
R4 R3 REF 50
B1 N5 REF V = V(N4) + V(R3)
R3 N5 X 1k
C3 X REF {1/(6.283185307179586e3*p3)}
.ends

XTWO 0 loop a0=1000 p1=1e3 p2=2e6
XTHREE 0 loop a0=1000 p1=1e3 p2=3e6 p3=6e6
XBUMP 0 loop a0=1000 p1=1e3 p2=2e6 bump=3

.control
set loops = ( two three bump )
ac dec 40 10k 1g
foreach loop $loops
  alter @v.x{$loop}.vprobe[acmag] = 0
  alter @i.x{$loop}.iprobe[acmag] = 1
end
ac dec 40 10k 1g
.endc
.include LOOP_GAIN_CTL
.end

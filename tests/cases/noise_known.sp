known kT/C noise for the noise sum
* Three resistors of 1 kOhm into 1, 2 and 4 pF, named as the noise bench's
* track node, hold output and DAC plate. Each node's noise over the band is
* kT/C less the part above 10 GHz.
.subckt plate REF DRIVE
R1 DRIVE DAC 1k
C1 DAC REF 4p
.ends
VIN1 IN1 0 dc 0.55 ac 1
R1 IN1 SAMPLED 1k
C1 SAMPLED 0 1p
VREF2 IN2 0 dc 0.55 ac 1
R2 IN2 OUT2 1k
C2 OUT2 0 2p
XDAC2 0 IN2 plate
.include NOISE_SUM_CTL
.end

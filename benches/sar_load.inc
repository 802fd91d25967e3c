* SAR DAC load of the benches
* The DAC is 2 pF of cap_cmim and keeps its previous sample while it is
* disconnected. SARC connects it 12 ns after CLK falls, once S_az is open,
* and lets go at the rising edge of CLK. It stays away while CAL_DONE is low.
.subckt sar_load OUT SARC CAL_DONE VDD VSS
BGN GN VSS V = V(SARC) * (V(CAL_DONE) > V(VDD)/2 ? 1 : 0)
BGP GP VSS V = V(VDD) - V(GN)
RGN GN GNR 200
RGP GP GPR 200
XSWN OUT GNR DAC VSS sg13_lv_nmos w=2u l=0.13u
XSWP OUT GPR DAC VDD sg13_lv_pmos w=4u l=0.13u
XDAC DAC VSS cap_cmim w=36.5u l=36.5u
RLEAK DAC VSS 100G
.ends sar_load

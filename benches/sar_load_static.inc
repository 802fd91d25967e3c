* SAR DAC load for the small-signal benches
* 2 pF DAC behind a transmission gate with static gates, reset to VREF
* while disconnected so that it has a DC level
.subckt sar_load_static OUT VREF CONNECT CONNECTB VDD VSS
XMN OUT CONNECT DAC VSS sg13_lv_nmos w=2u l=0.13u
XMP OUT CONNECTB DAC VDD sg13_lv_pmos w=4u l=0.13u
XMR DAC CONNECTB VREF VSS sg13_lv_nmos w=1u l=0.13u
XCDAC DAC VSS cap_cmim w=36.4u l=36.4u
.ends sar_load_static

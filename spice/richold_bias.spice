* richold_bias
.subckt richold_bias IBIAS NBIAS VDD VSS

* REFERENCE DIODE
* four units of w=1u l=2u at 1.25 uA each, long L so the OTA and
* comparator legs mirror well at any drain voltage
XMD0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMD1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMD2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMD3 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u

* NBIAS FILTER
* triode MOS of several hundred kOhm with 1 pF keeps comparator and
* switching kicks on NBIAS out of the reference diode
XMR IBIAS VDD NBIAS VSS sg13_lv_nmos w=0.15u l=8u
XCF NBIAS VSS cap_cmim w=25.8u l=25.8u

.ends richold_bias

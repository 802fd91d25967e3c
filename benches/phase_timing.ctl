* Reads v(clk), v(ph1), v(ph1e), v(ph2), v(strobe) and i(vdd) from the
* second slot of a transient whose CLK rises at half a slot.
.control
meas tran clk_rise when v(clk)=0.6 rise=1 >> measures.log
meas tran clk_fall when v(clk)=0.6 fall=1 >> measures.log
meas tran ph1e_fall when v(ph1e)=0.6 fall=1 >> measures.log
meas tran ph1_fall when v(ph1)=0.6 fall=1 >> measures.log
meas tran ph2_rise when v(ph2)=0.6 rise=1 >> measures.log
meas tran strobe_rise when v(strobe)=0.6 rise=1 >> measures.log
meas tran strobe_fall when v(strobe)=0.6 fall=1 >> measures.log
meas tran ph2_fall when v(ph2)=0.6 fall=1 >> measures.log
meas tran ph1e_rise when v(ph1e)=0.6 rise=1 >> measures.log
meas tran ph1_rise when v(ph1)=0.6 rise=1 >> measures.log
meas tran iavg avg i(vdd) from=1562.5n to=3125n >> measures.log
let ph1e_fall_ns = (ph1e_fall - clk_fall)*1e9
let ph1_gap_ns = (ph1_fall - ph1e_fall)*1e9
let ph2_gap_ns = (ph2_rise - ph1_fall)*1e9
let ph2_hold_ns = (ph2_fall - clk_rise)*1e9
let ph1e_gap_ns = (ph1e_rise - ph2_fall)*1e9
let ph1_rise_gap_ns = (ph1_rise - ph2_fall)*1e9
let strobe_ns = (strobe_fall - strobe_rise)*1e9
let strobe_lag_ns = (strobe_rise - clk_rise)*1e9
let idd_ua = -iavg*1e6
echo "ph1e_fall_ns = $&ph1e_fall_ns"
echo "ph1_gap_ns = $&ph1_gap_ns"
echo "ph2_gap_ns = $&ph2_gap_ns"
echo "ph2_hold_ns = $&ph2_hold_ns"
echo "ph1e_gap_ns = $&ph1e_gap_ns"
echo "ph1_rise_gap_ns = $&ph1_rise_gap_ns"
echo "strobe_ns = $&strobe_ns"
echo "strobe_lag_ns = $&strobe_lag_ns"
echo "idd_ua = $&idd_ua"
.endc

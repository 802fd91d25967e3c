* Sample clock of the benches
* CLK is low (hold) for the first half slot and rises at (n + 0.5) slots,
* with 2 ns edges. The flat corners every 1 ns from 3 to 24 ns after each
* edge are breakpoints, which keep the time step at 1 ns or less while the
* phases turn the bootstrapped switches on and off. The boost capacitor and
* its nodes float for a moment in each transition, with a few fF to ground,
* and a Newton iteration across one with a step of 2 to 3.5 ns diverged.
* The kit's PSP model has no voltage limiting, so the iterate overflowed to
* a NaN, and every retry started from it and the run stopped.
VCLK CLKS 0 PWL(0 0 2n {vdd} 3n {vdd} 4n {vdd} 5n {vdd} 6n {vdd} 7n {vdd} 8n {vdd} 9n {vdd}
+ 10n {vdd} 11n {vdd} 12n {vdd} 13n {vdd} 14n {vdd} 15n {vdd} 16n {vdd} 17n {vdd} 18n {vdd}
+ 19n {vdd} 20n {vdd} 21n {vdd} 22n {vdd} 23n {vdd} 24n {vdd} {slot/2} {vdd} {slot/2+2n} 0
+ {slot/2+3n} 0 {slot/2+4n} 0 {slot/2+5n} 0 {slot/2+6n} 0 {slot/2+7n} 0 {slot/2+8n} 0 {slot/2+9n} 0
+ {slot/2+10n} 0 {slot/2+11n} 0 {slot/2+12n} 0 {slot/2+13n} 0 {slot/2+14n} 0 {slot/2+15n} 0
+ {slot/2+16n} 0 {slot/2+17n} 0 {slot/2+18n} 0 {slot/2+19n} 0 {slot/2+20n} 0 {slot/2+21n} 0
+ {slot/2+22n} 0 {slot/2+23n} 0 {slot/2+24n} 0 {slot} 0) r=0 td={slot/2-1n}
RCLK CLKS CLK 50

* bench supplies, clock, enable and VCSEL, with the references and code pins, shared by the
* channel-level decks
* expects .param ten (enable rise) and en_at_start (1 for decks that start settled), and those of
* benches/codes.inc

* the settled decks have their supplies from the start; the start-up deck starts from rest and
* ramps them over 50 ns, so the pump's cross-coupled switches leave no symmetric operating point
vvdd VDD 0 pwl(0 {vdd*en_at_start} 50n {vdd})
vvddp VDDP 0 pwl(0 {vddp*en_at_start} 50n {vddp})

* pump clock and enable from 50 ohm with 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
rclk clk_source CLK 50
ven en_source 0 pwl(0 {vdd*en_at_start} {ten} {vdd*en_at_start} {ten+0.1n} {vdd})
ren en_source EN 50

.include benches/codes.inc

* the bench vcsel on the pad
xvcsel OUT 0 salto_vcsel vf={vf}

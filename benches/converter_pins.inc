* ==============================================================================
* converter_pins.inc        Supply and pin drive for the decks
* ==============================================================================
* The deck sets the parameters cell and start_level (0 keeps START low).

* Supply and bench reference
* The supply ramps up from zero, so that the operating point is that of a
* dead circuit. With the supply at its level the operating point at ss_cold
* hung on gmin and source stepping (doc/failures.md, entry 13).
vsup   vdd_s 0 pwl(0 0 100n {vdd})
rsup   vdd_s vdd 0.5
vref   vbref_s 0 {vbref}
rref   vbref_s vbref 1k
cref   vbref 0 1p

* 4 MHz clock with 1 ns edges
vclk   clk_s 0 pulse(0 {vdd} 100n 1n 1n 124n 250n)
rclk   clk_s clk 100

* EN at 0.2 us, START from 0.3 us to 6 us, held through the wake time
.param t_en=200n
ven    en_s 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
ren    en_s en 1k
vstart start_s 0 pwl(0 0 {t_en + 100n} 0 {t_en + 102n} {start_level*vdd} 6u {start_level*vdd} 6.002u 0)
rstart start_s start 1k

* Address from the cell parameter
.param a0={cell - 2*floor(cell/2)}
.param a1={floor(cell/2) - 2*floor(cell/4)}
.param a2={floor(cell/4)}
va0    addr0_s 0 {a0*vdd}
va1    addr1_s 0 {a1*vdd}
va2    addr2_s 0 {a2*vdd}
ra0    addr0_s addr0 1k
ra1    addr1_s addr1 1k
ra2    addr2_s addr2 1k


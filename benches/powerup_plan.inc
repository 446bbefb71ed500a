* ============================================================================
* powerup_plan.inc   Timing plan of the power-up bench
* ============================================================================
* t_rst is the least time that rst_n must stay low after vdd and ibias are
* valid, with up to 100 nF of coupling on each pin. The post script reads
* these values too.

.param t_clk=40n
.param t_rst=1m
.param t_clk_on={t_rst-200n}
.param t_clk_off={t_clk_on+3230n}
.param t_post={t_rst+3100n}
.param t_post_up={t_post+80n}
.param t_post_down={t_post+380n}
.param t_post_end={t_post+680n}
.param t_stop={t_post+760n}
.param ramp_post=10m

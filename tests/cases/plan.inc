* plan.inc   Timing plan for the post-script tests
.param t_clk=40n
.param t_rst=1m
.param t_on={t_rst-200n}
.param t_off={t_on+55*t_clk+30n}
.param ramp=10m

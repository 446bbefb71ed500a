* plan_bad.inc   A plan that uses a name before defining it
.param t_on={t_rst-200n}
.param t_rst=1m

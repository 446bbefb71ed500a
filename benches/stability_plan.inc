* ============================================================================
* stability_plan.inc   Step times of the stability bench
* ============================================================================

.param t_step=2n
.param t_settle=2n
.param t_stop=14n

* ============================================================================
* top_plan.inc   Timing plan of the top bench
* ============================================================================
* Ramps run down to their low end first, so that each measured ramp starts
* away from zero. The clock starts two edges before rst_n rises. The post
* script reads these values too.

.param t_clk       = 40n
.param t_pre       = 20n
.param t_pre_up    = 60n
.param t_pre_down  = 260n
.param t_pre_end   = 460n
.param t_rst       = 540n
.param t_clk_on    = 490n
.param t_post      = 3340n
.param t_post_up   = 3380n
.param t_post_down = 3580n
.param t_post_end  = 3780n
.param t_data      = 3820n
.param data_settle = 24n
.param t_stop      = 4060n
.param ramp_pre    = 40m
.param ramp_post   = 10m
.param data_amp    = 20m

* ============================================================================
* top_plan.inc   Timing plan of the top bench
* ============================================================================
* Ramps run down to their low end first, so that each measured ramp starts
* away from zero. The post script reads these values too.

.param t_clk=40n
.param t_pre=20n
.param t_pre_up=100n
.param t_pre_down=400n
.param t_pre_end=700n
.param t_rst=780n
.param t_post=2600n
.param t_post_up=2680n
.param t_post_down=2980n
.param t_post_end=3280n
.param t_data=3360n
.param data_settle=24n
.param t_stop=3640n
.param ramp_pre=40m
.param ramp_post=10m
.param data_amp=20m

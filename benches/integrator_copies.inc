* integrator copies of the stability bench, beside the core stimulus

* integrator at the running point, and at each clamp for its catches
* Each copy drives a twin of the core's ICTL input, and the core keeps its own
* control source, so the probes above keep their operating point. At the running
* point IAVG follows ICTL by 1.5 A/A about the core's 4.77 uA, the slope of the
* closed loop's law at x = 0, so the integrator settles where it runs in the macro.
xintegrator vdd 0 iavg_run ictl_run nb pb nc pc nr pr eni enb agc_integrator
xctlrun_diode ctlrun_foot ctlrun_in 0 0 sg13_lv_nmos w=1.5u l=2u
xctlrun_cascode ctlrun_in nc ctlrun_foot 0 sg13_lv_nmos w=3u l=0.35u
vctl_run ictl_run ctlrun_in 0
bavg_run 0 iavg_run i = i(vref_probe) + 1.5*(i(vctl_run) - 4.77u)
* no input holds this copy at the top clamp
xintegrator_top vdd 0 iavg_top ictl_top nb pb nc pc nr pr eni enb agc_integrator
xctltop_diode ctltop_foot ctltop_in 0 0 sg13_lv_nmos w=1.5u l=2u
xctltop_cascode ctltop_in nc ctltop_foot 0 sg13_lv_nmos w=3u l=0.35u
vctl_top ictl_top ctltop_in 0
* 2 IREF, where the bottom catch has its least phase margin, holds this one at the bottom clamp
xintegrator_bottom vdd 0 iavg_bottom ictl_bottom nb pb nc pc nr pr eni enb agc_integrator
xctlbottom_diode ctlbottom_foot ctlbottom_in 0 0 sg13_lv_nmos w=1.5u l=2u
xctlbottom_cascode ctlbottom_in nc ctlbottom_foot 0 sg13_lv_nmos w=3u l=0.35u
vctl_bottom ictl_bottom ctlbottom_in 0
favg_bottom 0 iavg_bottom vref_probe 2

* AGC macro top level

.subckt agc_top VDD VSS EN IN VCM IREF OUT
xbias VDD VSS EN IREF NB PB NC PC NR PR ENI ENB agc_bias
xcore VDD VSS IN VCM ICTL ICORE NB PB NC PC NR PR ENI ENB agc_core
xbuffer VDD VSS ICORE OUT IDET NB PB NC PC NR PR ENI ENB agc_buffer
xdetector VDD VSS IDET IAVG NB PB NC PC NR PR ENI ENB agc_detector
xintegrator VDD VSS IAVG ICTL NB PB NC PC NR PR ENI ENB agc_integrator

* wire loads between blocks, about 150 um of Metal2 each
xw_icore ICORE VSS cparasitic c=20f
xw_idet IDET VSS cparasitic c=20f
xw_iavg IAVG VSS cparasitic c=20f
xw_ictl ICTL VSS cparasitic c=20f
xw_nb NB VSS cparasitic c=40f
xw_pb PB VSS cparasitic c=40f
xw_nc NC VSS cparasitic c=40f
xw_pc PC VSS cparasitic c=40f
xw_nr NR VSS cparasitic c=40f
xw_pr PR VSS cparasitic c=40f
xw_eni ENI VSS cparasitic c=40f
xw_enb ENB VSS cparasitic c=40f
.ends agc_top

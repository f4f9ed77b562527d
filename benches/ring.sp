ring bench: ring with its phase buffers, clock taps and bias, loaded as in the loop

.param band=0
.param vci=0.275
.param tune=0
.param supply={vdd}
.param mismatch=0

* supplies
Vddr vddr 0 {supply}
Vddo vddo 0 {supply}
Vddb vddb 0 {supply}
Vddl vddl 0 {supply}

* enable and band code from the logic, through kit buffers
Ven en_src 0 {supply}
Ren en_src en_in {100*rfactor}
Xen 0 vddl en_in en BUFx2_ASAP7_75t_R
Vband0 band0_src 0 {supply*(band-2*floor(band/2))}
Vband1 band1_src 0 {supply*(floor(band/2)-2*floor(band/4))}
Vband2 band2_src 0 {supply*(floor(band/4)-2*floor(band/8))}
Rband0 band0_src band0_in {100*rfactor}
Rband1 band1_src band1_in {100*rfactor}
Rband2 band2_src band2_in {100*rfactor}
Xband0 0 vddl band0_in band0 BUFx2_ASAP7_75t_R
Xband1 0 vddl band1_in band1 BUFx2_ASAP7_75t_R
Xband2 0 vddl band2_in band2 BUFx2_ASAP7_75t_R

* control voltage from a source through the loop filter's capacitor
Vvci vci_src 0 {vci}
Rvci vci_src vci {100*rfactor}
Cvci vci 0 {1.8p*cfactor}

* bias and ring
Xbias en ibr vddb 0 bias
Xring vci np band2 band1 band0 ibr irep ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddr 0 ring

* proportional pump stand-in that pulls the ring back to frequency under mismatch
Itune vddl np {tune}

* start-up kick on one phase
Ikick ph0 0 pwl(0 0 10p 300u 40p 300u 50p 0)

* one output buffer and two taps a phase, as in cpll
Xout0 ph0 out0 vddo 0 outbuf
Xtapd0 ph0 tapd0 vddo 0 outbuf
Xtapr0 ph0 tapr0 vddo 0 outbuf
Xout1 ph1 out1 vddo 0 outbuf
Xtapd1 ph1 tapd1 vddo 0 outbuf
Xtapr1 ph1 tapr1 vddo 0 outbuf
Xout2 ph2 out2 vddo 0 outbuf
Xtapd2 ph2 tapd2 vddo 0 outbuf
Xtapr2 ph2 tapr2 vddo 0 outbuf
Xout3 ph3 out3 vddo 0 outbuf
Xtapd3 ph3 tapd3 vddo 0 outbuf
Xtapr3 ph3 tapr3 vddo 0 outbuf
Xout4 ph4 out4 vddo 0 outbuf
Xtapd4 ph4 tapd4 vddo 0 outbuf
Xtapr4 ph4 tapr4 vddo 0 outbuf
Xout5 ph5 out5 vddo 0 outbuf
Xtapd5 ph5 tapd5 vddo 0 outbuf
Xtapr5 ph5 tapr5 vddo 0 outbuf
Xout6 ph6 out6 vddo 0 outbuf
Xtapd6 ph6 tapd6 vddo 0 outbuf
Xtapr6 ph6 tapr6 vddo 0 outbuf
Xout7 ph7 out7 vddo 0 outbuf
Xtapd7 ph7 tapd7 vddo 0 outbuf
Xtapr7 ph7 tapr7 vddo 0 outbuf

* loop loads, placed after the ring and buffers so that a seed's offsets there do not depend on them
* loop_filter's replica diode on irep and its proportional sink bias
Nrep irep irep vddl vddl pmos_lvt nfin=2 m=24 delvtrand={dvt(48)}
Nsinkbias vbp irep vddl vddl pmos_lvt nfin=2 m=20 delvtrand={dvt(40)}
Nsinkdiode vbp vbp 0 0 nmos_lvt nfin=2 m=20 delvtrand={dvt(40)}

* pump devices on np, held off as between boxes: 32 proportional unit sinks and the up switch
Nsink np vbp xsink 0 nmos_lvt nfin=2 m=32 delvtrand={dvt(64)}
Nsinkswitch xsink 0 0 0 nmos_lvt nfin=1 m=32 delvtrand={dvt(32)}
Nupswitch np vddl vddl vddl pmos_lvt nfin=2 m=2 delvtrand={dvt(4)}

* wire load
Cw_vddr vddr 0 {cwire*cfactor}
Cw_vddo vddo 0 {cwire*cfactor}
Cw_vddb vddb 0 {cwire*cfactor}
Cw_vddl vddl 0 {cwire*cfactor}
Cw_en_src en_src 0 {cwire*cfactor}
Cw_en_in en_in 0 {cwire*cfactor}
Cw_en en 0 {cwire*cfactor}
Cw_band0_src band0_src 0 {cwire*cfactor}
Cw_band1_src band1_src 0 {cwire*cfactor}
Cw_band2_src band2_src 0 {cwire*cfactor}
Cw_band0_in band0_in 0 {cwire*cfactor}
Cw_band1_in band1_in 0 {cwire*cfactor}
Cw_band2_in band2_in 0 {cwire*cfactor}
Cw_band0 band0 0 {cwire*cfactor}
Cw_band1 band1 0 {cwire*cfactor}
Cw_band2 band2 0 {cwire*cfactor}
Cw_vci_src vci_src 0 {cwire*cfactor}
Cw_vci vci 0 {cwire*cfactor}
Cw_np np 0 {cwire*cfactor}
Cw_ibr ibr 0 {cwire*cfactor}
Cw_irep irep 0 {cwire*cfactor}
Cw_vbp vbp 0 {cwire*cfactor}
Cw_xsink xsink 0 {cwire*cfactor}
Cw_ph0 ph0 0 {cwire*cfactor}
Cw_ph1 ph1 0 {cwire*cfactor}
Cw_ph2 ph2 0 {cwire*cfactor}
Cw_ph3 ph3 0 {cwire*cfactor}
Cw_ph4 ph4 0 {cwire*cfactor}
Cw_ph5 ph5 0 {cwire*cfactor}
Cw_ph6 ph6 0 {cwire*cfactor}
Cw_ph7 ph7 0 {cwire*cfactor}
Cw_out0 out0 0 {cwire*cfactor}
Cw_out1 out1 0 {cwire*cfactor}
Cw_out2 out2 0 {cwire*cfactor}
Cw_out3 out3 0 {cwire*cfactor}
Cw_out4 out4 0 {cwire*cfactor}
Cw_out5 out5 0 {cwire*cfactor}
Cw_out6 out6 0 {cwire*cfactor}
Cw_out7 out7 0 {cwire*cfactor}
Cw_tapd0 tapd0 0 {cwire*cfactor}
Cw_tapd1 tapd1 0 {cwire*cfactor}
Cw_tapd2 tapd2 0 {cwire*cfactor}
Cw_tapd3 tapd3 0 {cwire*cfactor}
Cw_tapd4 tapd4 0 {cwire*cfactor}
Cw_tapd5 tapd5 0 {cwire*cfactor}
Cw_tapd6 tapd6 0 {cwire*cfactor}
Cw_tapd7 tapd7 0 {cwire*cfactor}
Cw_tapr0 tapr0 0 {cwire*cfactor}
Cw_tapr1 tapr1 0 {cwire*cfactor}
Cw_tapr2 tapr2 0 {cwire*cfactor}
Cw_tapr3 tapr3 0 {cwire*cfactor}
Cw_tapr4 tapr4 0 {cwire*cfactor}
Cw_tapr5 tapr5 0 {cwire*cfactor}
Cw_tapr6 tapr6 0 {cwire*cfactor}
Cw_tapr7 tapr7 0 {cwire*cfactor}

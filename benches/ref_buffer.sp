ref buffer bench: the kit buffer that feeds ref, loaded by the reference gates of pfd_dac

.param vin=0

Vdd vdd 0 {vdd}

* edge copy: a 20 ps reference edge through its source impedance
Vsrc srca 0 pulse(0 {vdd} 100p 20p 20p 1.98n 4n)
Rsrc srca ina {100*rfactor}
Xbufa 0 vdd ina outa BUFx2_ASAP7_75t_R

* noise copy: the input held where the output crosses half the supply
Vdc srcb 0 dc {vin} ac 1
Rdc srcb inb {100*rfactor}
Xbufb 0 vdd inb outb BUFx2_ASAP7_75t_R

* pfd_dac's gates and idle start-state switches on ref, one set a copy
.subckt refload ref vdd vss
Nlp lp ref vdd vdd pmos_lvt nfin=2
Nln ln ref vss vss nmos_lvt nfin=2
Nk0n k0 vss ref vss nmos_lvt nfin=2
Nk0p k0 vdd ref vdd pmos_lvt nfin=2
Nk1n k1 vss ref vss nmos_lvt nfin=2
Nk1p k1 vdd ref vdd pmos_lvt nfin=2
Cw_lp lp vss {cwire*cfactor}
Cw_ln ln vss {cwire*cfactor}
Cw_k0 k0 vss {cwire*cfactor}
Cw_k1 k1 vss {cwire*cfactor}
.ends refload
Xloada outa vdd 0 refload
Xloadb outb vdd 0 refload

* wire load
Cw_srca srca 0 {cwire*cfactor}
Cw_srcb srcb 0 {cwire*cfactor}
Cw_ina ina 0 {cwire*cfactor}
Cw_inb inb 0 {cwire*cfactor}
Cw_outa outa 0 {cwire*cfactor}
Cw_outb outb 0 {cwire*cfactor}

* inverter with simulator shunts
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 20p 10p 10p 90p 200p)
Np out in vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
Nn out in 0 0 nmos_lvt nfin=2 delvtrand={dvt(2)}
Cload out 0 {1f*cfactor}
.options rshunt=1e9
.control
option CShunt = 1e-16
tran 1p 400p
.endc
.end

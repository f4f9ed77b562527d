vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 20p 10p 10p 90p 200p)
Np out in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={dvt(2)}  $ two-fin minimum
Nn out in 0 0 nmos_lvt l=20n nfin=2 delvtrand={dvt(2)}  $ two-fin minimum
Cload out 0 {1f*cfactor}

* divider: tspc 2/3-cell chain with range extension, ratios 10 to 18
.subckt divider ckd ratio4 ratio3 ratio2 ratio1 ratio0 rstb divout vdd vss

* cell 0 state q0, next q0 = not (q0 or e0 and p0)
* the clocked pmos is placed next to x so that stack charge cannot reach x while the clock is high.
* e is placed below p in the pull-down. e rises on the edge that drops q, and next to x its gate
* would couple a floating low x up (p = 0) far enough to clock a false q.
Nq0a xq0 q0 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ full rate
Nq0b xq0 p0 dq0 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ full rate
Nq0c dq0 e0 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ full rate
Nq0d xq0 ckd uq0 vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ three-high stack
Nq0e vq0 q0 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ three-high stack
Nq0f uq0 e0 vq0 vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ three-high stack
Nq0g uq0 p0 vq0 vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ three-high stack
Nq0h yq0 ckd vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ full rate
Nq0i yq0 xq0 sq0 vss nmos_rvt nfin=2 delvtrand={dvt(2)} $ high threshold against x glitch
Nq0j sq0 ckd rq0 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ three-high stack
Nq0k rq0 rstb vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ matches the stack, holds q0 low in reset
Nq0l q0 yq0 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ drives cell 1 clock
Nq0m q0 ckd tq0 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ drives cell 1 clock
Nq0n tq0 yq0 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ drives cell 1 clock
Nq0o qb0 q0 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ one gate load
Nq0p qb0 q0 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ one gate load

* cell 0 end of cycle e0, next e0 = q0 and e1
Ne0a xe0 qb0 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ full rate
Ne0b xe0 eb1 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ full rate
Ne0c xe0 ckd ue0 vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ three-high stack
Ne0d ve0 qb0 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ three-high stack
Ne0e ue0 eb1 ve0 vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ three-high stack
Ne0f ye0 ckd vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ light load
Ne0g ye0 xe0 se0 vss nmos_rvt nfin=2 delvtrand={dvt(2)} $ high threshold against x glitch
Ne0h se0 ckd vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ stacked
Ne0i e0 ye0 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ light load
Ne0j e0 ckd te0 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ stacked
Ne0k te0 ye0 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ stacked

* cell 1 state q1
Nq1a xq1 q1 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Nq1b xq1 p1 dq1 vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Nq1c dq1 e1 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Nq1d xq1 q0 uq1 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Nq1e vq1 q1 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Nq1f uq1 e1 vq1 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Nq1g uq1 p1 vq1 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Nq1h yq1 q0 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Nq1i yq1 xq1 sq1 vss nmos_rvt nfin=2 delvtrand={dvt(2)} $ high threshold against x glitch
Nq1j sq1 q0 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
* tq1 holds q1's high level less a threshold until yq1 precharges. Nq1m has one fin, because two fins
* empty that bare node within one 5 ps step, and the Newton iterate then lands far below ground (NaN).
Nq1k q1 yq1 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)} $ drives cell 2 clock
Nq1l q1 q0 tq1 vss nmos_lvt nfin=2 delvtrand={dvt(2)} $ drives cell 2 clock
Nq1m tq1 yq1 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ slows the discharge of tq1
Nq1n q1 rst vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ holds only
Nq1o qb1 q1 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ one gate load
Nq1p qb1 q1 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ one gate load

* cell 1 end of cycle e1, next e1 = q1 and e2
Ne1a xe1 qb1 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Ne1b xe1 eb2 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Ne1c xe1 q0 ue1 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Ne1d ve1 qb1 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Ne1e ue1 eb2 ve1 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Ne1f ye1 q0 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Ne1g ye1 xe1 se1 vss nmos_rvt nfin=2 delvtrand={dvt(2)} $ high threshold against x glitch
Ne1h se1 q0 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Ne1i e1 ye1 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Ne1j e1 q0 te1 vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Ne1k te1 ye1 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ half rate
Ne1l e1 rst vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ holds only
Ne1m eb1 e1 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ one gate load
Ne1n eb1 e1 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ one gate load

* cell 2 state q2
Nq2a xq2 q2 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Nq2b xq2 p2 dq2 vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Nq2c dq2 e2 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Nq2d xq2 q1 uq2 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Nq2e vq2 q2 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Nq2f uq2 e2 vq2 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Nq2g uq2 p2 vq2 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Nq2h yq2 q1 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Nq2i yq2 xq2 sq2 vss nmos_rvt nfin=2 delvtrand={dvt(2)} $ high threshold against x glitch
Nq2j sq2 q1 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Nq2k q2 yq2 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Nq2l q2 q1 tq2 vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Nq2m tq2 yq2 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Nq2n q2 rst vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ holds only
Nq2o qb2 q2 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ one gate load
Nq2p qb2 q2 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ one gate load

* cell 2 end of cycle e2, next e2 = q2 and not q3
Ne2a xe2 qb2 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Ne2b xe2 q3 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Ne2c xe2 q1 ue2 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Ne2d ve2 qb2 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Ne2e ue2 q3 ve2 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Ne2f ye2 q1 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Ne2g ye2 xe2 se2 vss nmos_rvt nfin=2 delvtrand={dvt(2)} $ high threshold against x glitch
Ne2h se2 q1 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Ne2i e2 ye2 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Ne2j e2 q1 te2 vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Ne2k te2 ye2 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ quarter rate
Ne2l e2 rst vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ holds only

* cell 3 state q3, held at 0 while rb is high
* q3 = 0 is also its state when a four-cell cycle starts, so a cycle that follows three-cell ones counts in full
Nq3a xq3 q3 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ eighth rate
Nq3b xq3 rb vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ eighth rate
Nq3c xq3 q2 uq3 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ eighth rate
Nq3d vq3 q3 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ eighth rate
Nq3e uq3 rb vq3 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ eighth rate
Nq3f yq3 q2 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ eighth rate
Nq3g yq3 xq3 sq3 vss nmos_rvt nfin=2 delvtrand={dvt(2)} $ high threshold against x glitch
Nq3h sq3 q2 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ eighth rate
Nq3i q3 yq3 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ eighth rate
Nq3j q3 q2 tq3 vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ eighth rate
Nq3k tq3 yq3 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ eighth rate
Nq3l q3 rst vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ holds only

* output buffer
Nob1 eb2 e2 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ light load
Nob2 eb2 e2 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ light load
Nob3 divout eb2 vss vss nmos_lvt nfin=3 delvtrand={dvt(3)} $ port and register clocks
Nob4 divout eb2 vdd vdd pmos_lvt nfin=3 delvtrand={dvt(3)} $ port and register clocks

* ratio register, open while divout is low
* cells 0 to 2 use their bits only while divout is high. ratio3 is not used, since it is the
* complement of ratio4 for every ratio from 10 to 18
Nrg0a p0 eb2 ratio0 vss nmos_rvt nfin=1 delvtrand={dvt(1)} $ low leakage hold
Nrg0b p0 divout ratio0 vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ low leakage hold
Nrg1a p1 eb2 ratio1 vss nmos_rvt nfin=1 delvtrand={dvt(1)} $ low leakage hold
Nrg1b p1 divout ratio1 vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ low leakage hold
Nrg2a p2 eb2 ratio2 vss nmos_rvt nfin=1 delvtrand={dvt(1)} $ low leakage hold
Nrg2b p2 divout ratio2 vdd pmos_rvt nfin=1 delvtrand={dvt(1)} $ low leakage hold

* range bit flop on the rising edge of divout, rb = not ratio4
Nrg4a xr4 ratio4 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ once a cycle
Nrg4b xr4 divout ur4 vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ once a cycle
Nrg4c ur4 ratio4 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ once a cycle
Nrg4d yr4 divout vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ once a cycle
Nrg4e yr4 xr4 sr4 vss nmos_rvt nfin=2 delvtrand={dvt(2)} $ high threshold against x glitch
Nrg4f sr4 divout vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ once a cycle
Nrg4g rb yr4 vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ once a cycle
Nrg4h rb divout tr4 vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ once a cycle
Nrg4i tr4 yr4 vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ once a cycle
Nrg4j rb rstb vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ holds only

* reset
Nrs1 rst rstb vss vss nmos_lvt nfin=1 delvtrand={dvt(1)} $ static input
Nrs2 rst rstb vdd vdd pmos_lvt nfin=1 delvtrand={dvt(1)} $ static input

* wire load
Cxq0 xq0 vss {cwire*cfactor}
Cdq0 dq0 vss {cwire*cfactor}
Cuq0 uq0 vss {cwire*cfactor}
Cvq0 vq0 vss {cwire*cfactor}
Cyq0 yq0 vss {cwire*cfactor}
Csq0 sq0 vss {cwire*cfactor}
Crq0 rq0 vss {cwire*cfactor}
Ctq0 tq0 vss {cwire*cfactor}
Cq0 q0 vss {cwire*cfactor}
Cqb0 qb0 vss {cwire*cfactor}
Cxe0 xe0 vss {cwire*cfactor}
Cue0 ue0 vss {cwire*cfactor}
Cve0 ve0 vss {cwire*cfactor}
Cye0 ye0 vss {cwire*cfactor}
Cse0 se0 vss {cwire*cfactor}
Cte0 te0 vss {cwire*cfactor}
Ce0 e0 vss {cwire*cfactor}
Cxq1 xq1 vss {cwire*cfactor}
Cdq1 dq1 vss {cwire*cfactor}
Cuq1 uq1 vss {cwire*cfactor}
Cvq1 vq1 vss {cwire*cfactor}
Cyq1 yq1 vss {cwire*cfactor}
Csq1 sq1 vss {cwire*cfactor}
Ctq1 tq1 vss {cwire*cfactor}
Cq1 q1 vss {cwire*cfactor}
Cqb1 qb1 vss {cwire*cfactor}
Cxe1 xe1 vss {cwire*cfactor}
Cue1 ue1 vss {cwire*cfactor}
Cve1 ve1 vss {cwire*cfactor}
Cye1 ye1 vss {cwire*cfactor}
Cse1 se1 vss {cwire*cfactor}
Cte1 te1 vss {cwire*cfactor}
Ce1 e1 vss {cwire*cfactor}
Ceb1 eb1 vss {cwire*cfactor}
Cxq2 xq2 vss {cwire*cfactor}
Cdq2 dq2 vss {cwire*cfactor}
Cuq2 uq2 vss {cwire*cfactor}
Cvq2 vq2 vss {cwire*cfactor}
Cyq2 yq2 vss {cwire*cfactor}
Csq2 sq2 vss {cwire*cfactor}
Ctq2 tq2 vss {cwire*cfactor}
Cq2 q2 vss {cwire*cfactor}
Cqb2 qb2 vss {cwire*cfactor}
Cxe2 xe2 vss {cwire*cfactor}
Cue2 ue2 vss {cwire*cfactor}
Cve2 ve2 vss {cwire*cfactor}
Cye2 ye2 vss {cwire*cfactor}
Cse2 se2 vss {cwire*cfactor}
Cte2 te2 vss {cwire*cfactor}
Ce2 e2 vss {cwire*cfactor}
Ceb2 eb2 vss {cwire*cfactor}
Cxq3 xq3 vss {cwire*cfactor}
Cuq3 uq3 vss {cwire*cfactor}
Cvq3 vq3 vss {cwire*cfactor}
Cyq3 yq3 vss {cwire*cfactor}
Csq3 sq3 vss {cwire*cfactor}
Ctq3 tq3 vss {cwire*cfactor}
Cq3 q3 vss {cwire*cfactor}
Cp0 p0 vss {cwire*cfactor}
Cp1 p1 vss {cwire*cfactor}
Cp2 p2 vss {cwire*cfactor}
Cxr4 xr4 vss {cwire*cfactor}
Cur4 ur4 vss {cwire*cfactor}
Cyr4 yr4 vss {cwire*cfactor}
Csr4 sr4 vss {cwire*cfactor}
Ctr4 tr4 vss {cwire*cfactor}
Crb rb vss {cwire*cfactor}
Crst rst vss {cwire*cfactor}

.ends divider

* box width chain for pfd_dac: ten differential copies of the ring's stage at a sixteenth of its size, each with the ring's
* cross-coupled pair, a load for the ring's three phase buffers and a sixteenth of the ring's phase wire, so
* that an edge crosses each copy in about a ring stage delay. each copy has its own tail from np at twice a
* ring stage's share of the ring's tail, because in the ring every falling edge draws on the whole tail.
* it is not placed in pfd_dac yet, because the model bench's box run at ff stops with it (Design failures,
* Box width with every wire load doubled)
.subckt box_width up updb np vdd vss

* complement of up for the first stage
NPwi upn up vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NNwi upn up vss vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}

* stage copies, each output pair held apart by its own cross-coupled pair and loaded as a ring phase
NMw1an wa1 up ws1 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw1ap wa1 up vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw1bn wb1 upn ws1 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw1bp wb1 upn vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NLw1an wb1 wa1 ws1 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw1ap wb1 wa1 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw1bn wa1 wb1 ws1 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw1bp wa1 wb1 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NBw1an lw1a wa1 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw1ap lw1a wa1 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NBw1bn lw1b wb1 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw1bp lw1b wb1 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NMw2an wa2 wa1 ws2 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw2ap wa2 wa1 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw2bn wb2 wb1 ws2 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw2bp wb2 wb1 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NLw2an wb2 wa2 ws2 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw2ap wb2 wa2 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw2bn wa2 wb2 ws2 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw2bp wa2 wb2 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NBw2an lw2a wa2 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw2ap lw2a wa2 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NBw2bn lw2b wb2 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw2bp lw2b wb2 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NMw3an wa3 wa2 ws3 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw3ap wa3 wa2 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw3bn wb3 wb2 ws3 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw3bp wb3 wb2 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NLw3an wb3 wa3 ws3 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw3ap wb3 wa3 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw3bn wa3 wb3 ws3 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw3bp wa3 wb3 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NBw3an lw3a wa3 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw3ap lw3a wa3 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NBw3bn lw3b wb3 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw3bp lw3b wb3 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NMw4an wa4 wa3 ws4 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw4ap wa4 wa3 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw4bn wb4 wb3 ws4 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw4bp wb4 wb3 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NLw4an wb4 wa4 ws4 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw4ap wb4 wa4 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw4bn wa4 wb4 ws4 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw4bp wa4 wb4 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NBw4an lw4a wa4 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw4ap lw4a wa4 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NBw4bn lw4b wb4 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw4bp lw4b wb4 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NMw5an wa5 wa4 ws5 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw5ap wa5 wa4 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw5bn wb5 wb4 ws5 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw5bp wb5 wb4 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NLw5an wb5 wa5 ws5 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw5ap wb5 wa5 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw5bn wa5 wb5 ws5 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw5bp wa5 wb5 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NBw5an lw5a wa5 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw5ap lw5a wa5 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NBw5bn lw5b wb5 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw5bp lw5b wb5 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NMw6an wa6 wa5 ws6 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw6ap wa6 wa5 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw6bn wb6 wb5 ws6 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw6bp wb6 wb5 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NLw6an wb6 wa6 ws6 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw6ap wb6 wa6 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw6bn wa6 wb6 ws6 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw6bp wa6 wb6 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NBw6an lw6a wa6 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw6ap lw6a wa6 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NBw6bn lw6b wb6 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw6bp lw6b wb6 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NMw7an wa7 wa6 ws7 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw7ap wa7 wa6 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw7bn wb7 wb6 ws7 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw7bp wb7 wb6 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NLw7an wb7 wa7 ws7 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw7ap wb7 wa7 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw7bn wa7 wb7 ws7 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw7bp wa7 wb7 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NBw7an lw7a wa7 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw7ap lw7a wa7 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NBw7bn lw7b wb7 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw7bp lw7b wb7 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NMw8an wa8 wa7 ws8 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw8ap wa8 wa7 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw8bn wb8 wb7 ws8 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw8bp wb8 wb7 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NLw8an wb8 wa8 ws8 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw8ap wb8 wa8 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw8bn wa8 wb8 ws8 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw8bp wa8 wb8 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NBw8an lw8a wa8 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw8ap lw8a wa8 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NBw8bn lw8b wb8 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw8bp lw8b wb8 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NMw9an wa9 wa8 ws9 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw9ap wa9 wa8 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw9bn wb9 wb8 ws9 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw9bp wb9 wb8 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NLw9an wb9 wa9 ws9 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw9ap wb9 wa9 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw9bn wa9 wb9 ws9 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw9bp wa9 wb9 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NBw9an lw9a wa9 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw9ap lw9a wa9 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NBw9bn lw9b wb9 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw9bp lw9b wb9 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NMw10an wa10 wa9 ws10 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw10ap wa10 wa9 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw10bn wb10 wb9 ws10 vss nmos_lvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NMw10bp wb10 wb9 vdd vdd pmos_slvt nfin=4 m=1 l=42n delvtrand={dvt(4)}
NLw10an wb10 wa10 ws10 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw10ap wb10 wa10 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw10bn wa10 wb10 ws10 vss nmos_lvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NLw10bp wa10 wb10 vdd vdd pmos_slvt nfin=2 m=1 l=42n delvtrand={dvt(2)}
NBw10an lw10a wa10 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw10ap lw10a wa10 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}
NBw10bn lw10b wb10 vss vss nmos_rvt nfin=3 m=3 l=42n delvtrand={dvt(9)}
NBw10bp lw10b wb10 vdd vdd pmos_slvt nfin=3 m=3 delvtrand={dvt(9)}

* tails
NTws1 ws1 np vss vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
NTws2 ws2 np vss vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
NTws3 ws3 np vss vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
NTws4 ws4 np vss vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
NTws5 ws5 np vss vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
NTws6 ws6 np vss vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
NTws7 ws7 np vss vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
NTws8 ws8 np vss vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
NTws9 ws9 np vss vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}
NTws10 ws10 np vss vss nmos_lvt nfin=4 m=8 l=42n delvtrand={dvt(32)}

* output
NPwo updb wa10 vdd vdd pmos_lvt nfin=2 delvtrand={dvt(2)}
NNwo updb wa10 vss vss nmos_lvt nfin=2 delvtrand={dvt(2)}

* wire load
Cws1 ws1 vss {cwire*cfactor/16}
Cws2 ws2 vss {cwire*cfactor/16}
Cws3 ws3 vss {cwire*cfactor/16}
Cws4 ws4 vss {cwire*cfactor/16}
Cws5 ws5 vss {cwire*cfactor/16}
Cws6 ws6 vss {cwire*cfactor/16}
Cws7 ws7 vss {cwire*cfactor/16}
Cws8 ws8 vss {cwire*cfactor/16}
Cws9 ws9 vss {cwire*cfactor/16}
Cws10 ws10 vss {cwire*cfactor/16}
Cupn upn vss {cwire*cfactor/16}
Cwa1 wa1 vss {cwire*cfactor/16}
Cwb1 wb1 vss {cwire*cfactor/16}
Cwa2 wa2 vss {cwire*cfactor/16}
Cwb2 wb2 vss {cwire*cfactor/16}
Cwa3 wa3 vss {cwire*cfactor/16}
Cwb3 wb3 vss {cwire*cfactor/16}
Cwa4 wa4 vss {cwire*cfactor/16}
Cwb4 wb4 vss {cwire*cfactor/16}
Cwa5 wa5 vss {cwire*cfactor/16}
Cwb5 wb5 vss {cwire*cfactor/16}
Cwa6 wa6 vss {cwire*cfactor/16}
Cwb6 wb6 vss {cwire*cfactor/16}
Cwa7 wa7 vss {cwire*cfactor/16}
Cwb7 wb7 vss {cwire*cfactor/16}
Cwa8 wa8 vss {cwire*cfactor/16}
Cwb8 wb8 vss {cwire*cfactor/16}
Cwa9 wa9 vss {cwire*cfactor/16}
Cwb9 wb9 vss {cwire*cfactor/16}
Cwa10 wa10 vss {cwire*cfactor/16}
Cwb10 wb10 vss {cwire*cfactor/16}
.ends box_width

* every wire load doubled, for the parasitic margin
.param cwire=0.3f

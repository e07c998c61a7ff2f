* pair_ps: pfet_01v8_lvt OTA input pair, 8 units of eight 4/1 fingers per device in cross-quad, one dummy at each end of each row
* The body is S: the n-tap ring, the n-well and its own deep n-well all sit on the common source
.subckt pair_ps DA DB GA GB S
XA1 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA2 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA3 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA4 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA5 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA6 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA7 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA8 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA9 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA10 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA11 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA12 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA13 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA14 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA15 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA16 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA17 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA18 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA19 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA20 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA21 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA22 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA23 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA24 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA25 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA26 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA27 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA28 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA29 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA30 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA31 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA32 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA33 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA34 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA35 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA36 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA37 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA38 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA39 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA40 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA41 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA42 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA43 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA44 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA45 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA46 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA47 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA48 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA49 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA50 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA51 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA52 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA53 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA54 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA55 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA56 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA57 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA58 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA59 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA60 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA61 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA62 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA63 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XA64 DA GA S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB1 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB2 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB3 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB4 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB5 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB6 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB7 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB8 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB9 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB10 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB11 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB12 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB13 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB14 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB15 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB16 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB17 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB18 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB19 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB20 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB21 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB22 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB23 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB24 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB25 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB26 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB27 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB28 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB29 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB30 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB31 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB32 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB33 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB34 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB35 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB36 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB37 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB38 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB39 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB40 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB41 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB42 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB43 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB44 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB45 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB46 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB47 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB48 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB49 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB50 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB51 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB52 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB53 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB54 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB55 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB56 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB57 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB58 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB59 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB60 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB61 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB62 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB63 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XB64 DB GB S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD1 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD2 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD3 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD4 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD5 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD6 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD7 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD8 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD9 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD10 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD11 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD12 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD13 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD14 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD15 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD16 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD17 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD18 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD19 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD20 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD21 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD22 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD23 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD24 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD25 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD26 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD27 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD28 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD29 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD30 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD31 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XD32 S S S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends

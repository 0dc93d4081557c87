* Rail divider

.subckt divider rail div vssa

* Build top third
xtop1 rail top12 vssa rppd w=2u l=20.5u
xtop2 top12 div vssa rppd w=2u l=20.5u

* Build bottom two thirds
xbot1 div bot12 vssa rppd w=2u l=20.5u
xbot2 bot12 bot23 vssa rppd w=2u l=20.5u
xbot3 bot23 bot34 vssa rppd w=2u l=20.5u
xbot4 bot34 vssa vssa rppd w=2u l=20.5u

.ends divider

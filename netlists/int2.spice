* Second integrator

.subckt int2 y1p y1n y2p y2n VCM cmref ibias p1 p1b p1d p1db p2 p2b p2d p2db preset presetn VDDA VSSA

* Cs2 and Ci2
Xcaps stp stn bp bn wip win y2p y2n VSSA int2_caps

* Bottom plates: y1 in p1, VCM in p2
Xbot1p bp y1p p1d p1db VDDA VSSA tg
Xbot1n bn y1n p1d p1db VDDA VSSA tg
Xbot2p bp VCM p2d p2db VDDA VSSA tg
Xbot2n bn VCM p2d p2db VDDA VSSA tg

* Top plates: VCM in p1, virtual ground in p2
Xtop1p stp VCM p1 p1b VDDA VSSA tg
Xtop1n stn VCM p1 p1b VDDA VSSA tg
Xtop2p stp wip p2 p2b VDDA VSSA tg
Xtop2n stn win p2 p2b VDDA VSSA tg

* Preset: Ci2 shorted, outputs at VCM
Xrstp wip y2p preset presetn VDDA VSSA tg
Xrstn win y2n preset presetn VDDA VSSA tg
Xtiep y2p VCM preset presetn VDDA VSSA tg
Xtien y2n VCM preset presetn VDDA VSSA tg

* Amplifier, outn integrating the + side
Xota wip win y2n y2p cmfb ibias VDDA VSSA ota
Xcmfb y2n y2p cmfb VCM cmref p1 p1b p2 p2b preset presetn VDDA VSSA cmfb

.ends int2

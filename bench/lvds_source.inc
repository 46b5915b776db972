* LVDS source for the benches: SIG of +1 or -1 puts +vd or -vd across the
* pads through 50 ohm a side. A replica of the termination scales the source,
* so the pads see vd at every corner.
.subckt lvds_source SIG PADP PADN vcm=1.2 vd=0.1
xrep RP RN RCT 0 silvar_term
irep RN RP dc 1m
vrct RCT 0 dc 1.2
bsp SP 0 v = vcm + 0.5*vd*(1 + 100/(1000*(v(RP)-v(RN))))*v(SIG)
bsn SN 0 v = vcm - 0.5*vd*(1 + 100/(1000*(v(RP)-v(RN))))*v(SIG)
rsp SP PADP 50
rsn SN PADN 50
.ends lvds_source

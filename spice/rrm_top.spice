.subckt rrm_top ro_en wl_en code0 code1 code2 code3 code4 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 whost ibias div_clk bl blb vcell vdd vddh vss

* COLUMN
xcolumn bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vcell vss rrm_column
xwldrv sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 wl_en pd_n snsb whost wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss rrm_wldrv

* BITLINE SWITCHES
xlvlshift ro_en en_h en_hb vdd vddh vss rrm_lvlshift
xblsw bl blb rbl rblb en_h en_hb vdd vss rrm_blsw

* READ RING OSCILLATOR
xsense rbl sns vdd vss rrm_sense
xrestore sns ro_en ibias pd_n clk_ro snsb vdd vss rrm_restore
xdrive pd_n code0 code1 code2 code3 code4 ro_en ibias rbl rblb vdd vss rrm_drive
xdiv clk_ro ro_en div_clk vdd vss rrm_div

* WIRE ESTIMATES
* about 40 um of rbl and rblb from the switches to the sense and drive blocks at 0.2 fF/um
cwire_rbl rbl vss 8f
cwire_rblb rblb vss 8f
.ends rrm_top

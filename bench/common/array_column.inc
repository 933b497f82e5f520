* one column on the bias block's vref: a lone comparator and 31 copies of 33 comparators

.include bench/common/column.inc
.include build/comp_x33.spice

.param ib_ota=150n ib_cmp=100n ib_col=1u vthr_v=1.24 ripple=0
.param t_enable=2u t_strobe=3u

* pixel supply
vpix vpix 0 {vdd}

* en row line from a kit buffer, loaded by its wire
vdrv vdrv 0 {vdd}
ven_a en_a 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd} {t_strobe+0.2u} {vdd} {t_strobe+0.202u} 0)
xbuf_en en_a 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_4
cen_wire en 0 1p

* the lone comparator, set beside vref by the control section
vlone lone_src 0 0.9
rlone lone_src vo_lone 10k
clone vo_lone 0 60f
xlone vo_lone vref vbn en d_lone vpix 0 comp
cd_lone d_lone 0 5f

* the 1023 others, all dark or all bright
vothers others_src 0 0.4
rothers others_src vo_others 300
cothers vo_others 0 60p
xothers1 vo_others vref vbn en d_others1 vpix 0 comp_x33
xothers2 vo_others vref vbn en d_others2 vpix 0 comp_x33
xothers3 vo_others vref vbn en d_others3 vpix 0 comp_x33
xothers4 vo_others vref vbn en d_others4 vpix 0 comp_x33
xothers5 vo_others vref vbn en d_others5 vpix 0 comp_x33
xothers6 vo_others vref vbn en d_others6 vpix 0 comp_x33
xothers7 vo_others vref vbn en d_others7 vpix 0 comp_x33
xothers8 vo_others vref vbn en d_others8 vpix 0 comp_x33
xothers9 vo_others vref vbn en d_others9 vpix 0 comp_x33
xothers10 vo_others vref vbn en d_others10 vpix 0 comp_x33
xothers11 vo_others vref vbn en d_others11 vpix 0 comp_x33
xothers12 vo_others vref vbn en d_others12 vpix 0 comp_x33
xothers13 vo_others vref vbn en d_others13 vpix 0 comp_x33
xothers14 vo_others vref vbn en d_others14 vpix 0 comp_x33
xothers15 vo_others vref vbn en d_others15 vpix 0 comp_x33
xothers16 vo_others vref vbn en d_others16 vpix 0 comp_x33
xothers17 vo_others vref vbn en d_others17 vpix 0 comp_x33
xothers18 vo_others vref vbn en d_others18 vpix 0 comp_x33
xothers19 vo_others vref vbn en d_others19 vpix 0 comp_x33
xothers20 vo_others vref vbn en d_others20 vpix 0 comp_x33
xothers21 vo_others vref vbn en d_others21 vpix 0 comp_x33
xothers22 vo_others vref vbn en d_others22 vpix 0 comp_x33
xothers23 vo_others vref vbn en d_others23 vpix 0 comp_x33
xothers24 vo_others vref vbn en d_others24 vpix 0 comp_x33
xothers25 vo_others vref vbn en d_others25 vpix 0 comp_x33
xothers26 vo_others vref vbn en d_others26 vpix 0 comp_x33
xothers27 vo_others vref vbn en d_others27 vpix 0 comp_x33
xothers28 vo_others vref vbn en d_others28 vpix 0 comp_x33
xothers29 vo_others vref vbn en d_others29 vpix 0 comp_x33
xothers30 vo_others vref vbn en d_others30 vpix 0 comp_x33
xothers31 vo_others vref vbn en d_others31 vpix 0 comp_x33
cd_others1 d_others1 0 165f
cd_others2 d_others2 0 165f
cd_others3 d_others3 0 165f
cd_others4 d_others4 0 165f
cd_others5 d_others5 0 165f
cd_others6 d_others6 0 165f
cd_others7 d_others7 0 165f
cd_others8 d_others8 0 165f
cd_others9 d_others9 0 165f
cd_others10 d_others10 0 165f
cd_others11 d_others11 0 165f
cd_others12 d_others12 0 165f
cd_others13 d_others13 0 165f
cd_others14 d_others14 0 165f
cd_others15 d_others15 0 165f
cd_others16 d_others16 0 165f
cd_others17 d_others17 0 165f
cd_others18 d_others18 0 165f
cd_others19 d_others19 0 165f
cd_others20 d_others20 0 165f
cd_others21 d_others21 0 165f
cd_others22 d_others22 0 165f
cd_others23 d_others23 0 165f
cd_others24 d_others24 0 165f
cd_others25 d_others25 0 165f
cd_others26 d_others26 0 165f
cd_others27 d_others27 0 165f
cd_others28 d_others28 0 165f
cd_others29 d_others29 0 165f
cd_others30 d_others30 0 165f
cd_others31 d_others31 0 165f

.subckt sg13g2_sdfbbp_1 Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS
XP1 resetbb RESET_B VDD VDD sg13_lv_pmos_aged w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1 dvth=0.04471828911479936
XP19 pre_q DbbLatch2 net8 VDD sg13_lv_pmos_aged w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 dvth=0.046665861978778755
XP20 pre_q SET_B VDD VDD sg13_lv_pmos_aged w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 dvth=0.044962136564343995
XP3 CLKbb CLKb VDD VDD sg13_lv_pmos_aged w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 dvth=0.04500391688949695
XP0 SCEb SCE VDD VDD sg13_lv_pmos_aged w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1 dvth=0.04471828911479936
XP7 Db D net3 VDD sg13_lv_pmos_aged w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1 dvth=0.04471828911479936
XP13 DbbTG CLKb net10 VDD sg13_lv_pmos_aged w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1 dvth=0.044336770930849194
XP12 net10 DbLatchM VDD VDD sg13_lv_pmos_aged w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1 dvth=0.04226105509816662
XP6 net3 SCE VDD VDD sg13_lv_pmos_aged w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1 dvth=0.04471828911479936
XP21 Q_N pre_q VDD VDD sg13_lv_pmos_aged w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 dvth=0.04289696726599017
XP14 net1 DbLatchM VDD VDD sg13_lv_pmos_aged w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1 dvth=0.04278200859205571
XP18 net8 resetbb VDD VDD sg13_lv_pmos_aged w=1.000u l=130.00n ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 dvth=0.044962136564343995
XP11 DbLatchM SET_B VDD VDD sg13_lv_pmos_aged w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1 dvth=0.044883311845895786
XP4 net2 SCD VDD VDD sg13_lv_pmos_aged w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1 dvth=0.04471828911479936
XP2 CLKb CLK VDD VDD sg13_lv_pmos_aged w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 dvth=0.04500391688949695
XP10 DbLatchM DbbTG net7 VDD sg13_lv_pmos_aged w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1 dvth=0.045773133579978496
XP8 Db CLKbb DbbTG VDD sg13_lv_pmos_aged w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1 dvth=0.04471828911479936
XP5 Db SCEb net2 VDD sg13_lv_pmos_aged w=640.00n l=130.00n ng=1 ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06 m=1 dvth=0.04471828911479936
XP22 pre_qb pre_q VDD VDD sg13_lv_pmos_aged w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1 dvth=0.04278200859205571
XP9 net7 resetbb VDD VDD sg13_lv_pmos_aged w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1 dvth=0.044883311845895786
XP16 net6 pre_q VDD VDD sg13_lv_pmos_aged w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1 dvth=0.04226105509816662
XP17 DbbLatch2 CLKbb net6 VDD sg13_lv_pmos_aged w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1 dvth=0.044336770930849194
XP15 DbbLatch2 CLKb net1 VDD sg13_lv_pmos_aged w=840.00n l=130.00n ng=1 ad=2.856e-13 as=2.856e-13 pd=2.36e-06 ps=2.36e-06 m=1 dvth=0.044883311845895786
XP23 Q pre_qb VDD VDD sg13_lv_pmos_aged w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1 dvth=0.04670922546272322
XN4 Db SCE net5 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN5 net5 SCD VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN18 pre_q DbbLatch2 net11 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN8 Db CLKb DbbTG VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN7 net4 SCEb VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN3 CLKbb CLKb VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN1 resetbb RESET_B VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN17 net14 pre_q VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN9 DbLatchM DbbTG net12 VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN0 SCEb SCE VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN10 net12 SET_B VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN13 net15 DbLatchM VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN19 net11 SET_B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN12 DbbTG CLKbb net15 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN6 Db D net4 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN22 pre_qb pre_q VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN16 DbbLatch2 CLKb net14 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06 m=1
XN23 Q pre_qb VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN15 net13 DbLatchM VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN2 CLKb CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN14 DbbLatch2 CLKbb net13 VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN11 DbLatchM resetbb net12 VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 ad=1.87e-13 as=1.87e-13 pd=1.78e-06 ps=1.78e-06 m=1
XN21 Q_N pre_q VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XN20 pre_q resetbb net11 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends

* aged lv PMOS wrapper
* Copied from sg13_lv_pmos in the IHP SG13G2 model library (sg13g2_moslv_mod.lib,
* Copyright 2023 IHP PDK Authors, Apache License 2.0), with delvto taken from dvth.
.subckt sg13_lv_pmos_aged d g s b
+ w=0.35u l=0.28u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 trise=0 z1=0.34e-6 z2=0.38e-6 wmin=0.15e-6 rfmode=0 pre_layout=1 dvth=0

.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib

.if (rfmode == 0)
    .if (as <= 1e-50)
        .if (floor(floor(ng/2+0.501)*2+0.001) != ng)
            Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
              + w=w
              + l=l
              + nf='ng' mult='m'
              + as='max(w/ng,wmin)*(z1+((ng-1)/2)*z2)'
              + ad='max(w/ng,wmin)*(z1+((ng-1)/2)*z2)'
              + ps='2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)'
              + pd='2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)'
              + dta=trise
              + ngcon=2
              + delvto=dvth
              + factuo=1
        .else
            Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
              + w=w
              + l=l
              + nf='ng' mult='m'
              + as='max(w/ng,wmin)*(2*z1+max(0,(ng-2)/2)*z2)'
              + ad='max(w/ng,wmin)*z2/2*ng'
              + ps='2*(max(w/ng,wmin)*(2+max(ng-2,0)/2)+2*z1+max(ng-2,0)/2*z2)'
              + pd='(max(w/ng,wmin)+z2)*ng'
              + dta=trise
              + ngcon=2
              + delvto=dvth
              + factuo=1
        .endif
    .else
        Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
          + w=w
          + l=l
          + as='as' ad='ad' pd='pd' ps='ps' nf='ng' mult='m'
          + dta=trise
          + ngcon=2
          + delvto=dvth
          + factuo=1
    .endif
.else
    .if (as <= 1e-50)
        .if (floor(floor(ng/2+0.501)*2+0.001) != ng)
            Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp_rf
              + w=w
              + l=l
              + nf='ng' mult='m'
              + as='max(w/ng,wmin)*(z1+((ng-1)/2)*z2)'
              + ad='max(w/ng,wmin)*(z1+((ng-1)/2)*z2)'
              + ps='2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)'
              + pd='2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)'
              + dta=trise
              + ngcon=2
              + delvto=dvth
              + factuo=1
        .else
            Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp_rf
              + w=w
              + l=l
              + nf='ng' mult='m'
              + as='max(w/ng,wmin)*(2*z1+max(0,(ng-2)/2)*z2)'
              + ad='max(w/ng,wmin)*z2/2*ng'
              + ps='2*(max(w/ng,wmin)*(2+max(ng-2,0)/2)+2*z1+max(ng-2,0)/2*z2)'
              + pd='(max(w/ng,wmin)+z2)*ng'
              + dta=trise
              + ngcon=2
              + delvto=dvth
              + factuo=1
        .endif
    .else
        Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp_rf
          + w=w
          + l=l
          + as='as' ad='ad' pd='pd' ps='ps' nf='ng' mult='m'
          + dta=trise
          + ngcon=2
          + delvto=dvth
          + factuo=1
    .endif
.endif
.ends

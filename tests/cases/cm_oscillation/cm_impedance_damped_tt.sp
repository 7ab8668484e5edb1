output stage with common-mode damping at the driver outputs, common-mode impedance at the drains, tt 27 C
* written by generate.py; edit that script, not this deck

.lib cornerMOShv.lib mos_tt
.temp 27

.subckt inductor_q10 a b l=1n
lseries a mid {l}
rseries mid b {2*3.141592653589793*2.4e9*l/10}
.ends

* supplies and gate bias
vpa vdd_pa 0 1.0
vdrv vdd_drv 0 2.5
vbias bias 0 1.0

* chokes and output network
xchokep outp vdd_pa inductor_q10 l=2.4n
xchoken outn vdd_pa inductor_q10 l=2.4n
csp outp loadp 2.65p
csn outn loadn 2.65p
rload loadp loadn 50
rbleedp loadp 0 20k
rbleedn loadn 0 20k

* driver inductors and gate coupling
xl1 drvp vdd_drv inductor_q10 l=1.8n
xl2 drvn vdd_drv inductor_q10 l=1.8n
c5 drvp gatep 6p
c6 drvn gaten 6p
rbiasp gatep bias 2k
rbiasn gaten bias 2k
* common-mode damping
cdrvp drvp drvmid 1.2p
cdrvn drvn drvmid 1.2p
rdrvmid drvmid 0 20

* switches
xm8_1 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_2 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_3 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_4 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_5 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_6 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_7 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_8 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_9 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_10 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_11 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_12 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_13 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_14 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_15 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_16 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_17 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_18 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_19 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_20 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_21 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_22 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_23 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_24 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_25 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_26 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_27 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_28 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_29 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_30 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_31 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_32 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_33 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_34 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_35 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_36 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_37 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_38 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_39 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_40 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_41 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_42 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_43 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_44 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_45 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_46 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_47 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_48 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_49 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_50 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_51 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_52 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_53 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_54 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_55 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_56 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_57 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_58 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_59 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_60 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_61 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_62 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_63 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_64 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_65 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_66 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_67 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_68 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_69 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_70 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_71 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_72 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_73 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_74 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_75 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_76 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_77 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_78 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_79 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_80 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_81 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_82 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_83 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_84 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_85 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_86 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_87 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_88 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_89 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_90 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_91 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_92 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_93 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_94 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_95 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_96 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_97 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_98 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_99 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_100 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_101 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_102 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_103 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_104 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_105 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_106 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_107 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_108 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_109 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_110 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_111 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_112 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_113 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_114 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_115 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_116 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_117 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_118 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_119 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm8_120 outp gatep 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_1 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_2 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_3 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_4 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_5 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_6 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_7 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_8 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_9 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_10 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_11 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_12 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_13 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_14 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_15 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_16 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_17 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_18 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_19 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_20 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_21 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_22 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_23 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_24 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_25 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_26 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_27 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_28 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_29 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_30 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_31 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_32 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_33 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_34 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_35 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_36 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_37 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_38 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_39 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_40 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_41 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_42 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_43 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_44 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_45 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_46 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_47 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_48 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_49 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_50 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_51 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_52 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_53 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_54 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_55 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_56 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_57 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_58 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_59 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_60 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_61 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_62 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_63 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_64 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_65 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_66 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_67 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_68 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_69 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_70 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_71 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_72 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_73 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_74 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_75 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_76 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_77 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_78 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_79 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_80 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_81 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_82 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_83 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_84 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_85 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_86 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_87 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_88 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_89 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_90 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_91 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_92 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_93 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_94 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_95 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_96 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_97 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_98 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_99 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_100 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_101 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_102 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_103 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_104 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_105 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_106 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_107 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_108 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_109 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_110 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_111 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_112 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_113 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_114 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_115 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_116 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_117 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_118 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_119 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xm9_120 outn gaten 0 0 sg13_hv_nmos w=5u l=0.45u ng=1

* test current into the drains
iacp 0 outp dc 0 ac 1
iacn 0 outn dc 0 ac 1 0

.control
set num_threads=1
ac lin 1901 0.5g 10g
let resistance = real(v(outp))
let reactance = imag(v(outp))
let least_resistance = vecmin(resistance)
print least_resistance
meas ac resonance_frequency when reactance=0 fall=1
meas ac resonant_resistance find resistance when reactance=0 fall=1
if least_resistance lt 0
meas ac negative_onset when resistance=0 cross=1
end
.endc
.end

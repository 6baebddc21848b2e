* Wire and plate capacitance of the extracted hodmix_core, written by hodmix/wire_loads.py from build/extracted/hodmix_core.spice
* 84 capacitors of 0.1 fF and more, 1886 fF in all

cwire0 fold_n fold_p 0.72f
cwire1 fold_n gate_n 1.30f
cwire2 fold_n gate_p 1.28f
cwire3 fold_n ifn 9.12f
cwire4 fold_n ifp 9.14f
cwire5 fold_n src_n 19.46f
cwire6 fold_n vbc 2.21f
cwire7 fold_n vdd 1.77f
cwire8 fold_n 0 8.79f
cwire9 fold_n xgm.ga_n 0.55f
cwire10 fold_n xgm.gn 1.17f
cwire11 fold_p gate_n 1.17f
cwire12 fold_p gate_p 1.41f
cwire13 fold_p ifn 9.14f
cwire14 fold_p ifp 9.12f
cwire15 fold_p src_p 19.47f
cwire16 fold_p vbc 2.21f
cwire17 fold_p vdd 1.77f
cwire18 fold_p 0 8.92f
cwire19 fold_p xgm.ga_n 0.19f
cwire20 fold_p xgm.ga_p 0.44f
cwire21 fold_p xgm.gn 0.16f
cwire22 fold_p xgm.gp 1.06f
cwire23 gate_n gate_p 7.98f
cwire24 gate_n ifn 1.57f
cwire25 gate_n ifp 0.92f
cwire26 gate_n lo_n 46.42f
cwire27 gate_n vbc 0.12f
cwire28 gate_n vdd 6.75f
cwire29 gate_n 0 6.10f
cwire30 gate_n xgm.ga_n 1.16f
cwire31 gate_p ifn 0.92f
cwire32 gate_p ifp 1.57f
cwire33 gate_p lo_p 46.54f
cwire34 gate_p vbc 0.33f
cwire35 gate_p vdd 6.77f
cwire36 gate_p 0 6.69f
cwire37 gate_p xgm.ga_p 0.21f
cwire38 ifn ifp 1.30f
cwire39 ifn vdd 1.81f
cwire40 ifp vdd 1.82f
cwire41 lo_n vdd 1.10f
cwire42 lo_n 0 10.26f
cwire43 lo_n xgm.ga_n 0.17f
cwire44 lo_p vdd 1.10f
cwire45 lo_p 0 10.35f
cwire46 lo_p xgm.ga_p 0.11f
cwire47 rfn rfp 0.68f
cwire48 rfn 0 5.50f
cwire49 rfn xgm.gn 237.78f
cwire50 rfp 0 5.50f
cwire51 rfp xgm.gp 237.78f
cwire52 src_n src_p 6.77f
cwire53 src_n vbc 7.15f
cwire54 src_n vbp 24.36f
cwire55 src_n vdd 68.29f
cwire56 src_p vbc 4.90f
cwire57 src_p vbp 25.01f
cwire58 src_p vdd 69.36f
cwire59 vba vbm 4.74f
cwire60 vba 0 6.75f
cwire61 vbc vbp 1.98f
cwire62 vbc vdd 9.64f
cwire63 vbc 0 1.22f
cwire64 vbl 0 0.83f
cwire65 vbl 0 0.83f
cwire66 vbm 0 7.97f
cwire67 vbm xgm.ga_p 0.87f
cwire68 vbp vdd 79.97f
cwire69 vbp 0 4.44f
cwire70 vbp xgm.gn 0.83f
cwire71 vbp xgm.gp 0.83f
cwire72 vdd 0 398.43f
cwire73 vdd xgm.ga_n 0.31f
cwire74 vdd xgm.gn 1.64f
cwire75 vdd xgm.gp 1.64f
cwire76 0 xgm.ga_n 26.39f
cwire77 0 xgm.ga_p 26.87f
cwire78 0 xgm.gn 79.83f
cwire79 0 xgm.gp 79.69f
cwire80 xgm.ga_n xgm.ga_p 0.30f
cwire81 xgm.ga_n xgm.gn 91.68f
cwire82 xgm.ga_p xgm.gp 91.69f
cwire83 xgm.gn xgm.gp 0.88f

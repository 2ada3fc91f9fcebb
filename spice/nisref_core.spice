.subckt nisref_core
+ vdd vss vtarget vref cmp cmp_en c1 c2 c3 c4 c5 c6 c7 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11
+ m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 m32 m33
+ m34 m35 m36 m37 m38 m39 m40 m41 m42 m43 m44 m45 m46 m47 m48 m49 m50 m51 m52 m53 m54 m55
+ m56 m57 m58 m59 m60 m61 m62 m63 f0 f1 f2 f3 f4 f5

* BIAS
xbias vdd vss vbp vbc ibuf icmp cmp_en vss nisref_bias

* MATRIX
xmatrix
+ vdd vss vbp vbc vmat c1 c2 c3 c4 c5 c6 c7 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14
+ m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30 m31 m32 m33 m34 m35 m36
+ m37 m38 m39 m40 m41 m42 m43 m44 m45 m46 m47 m48 m49 m50 m51 m52 m53 m54 m55 m56 m57 m58
+ m59 m60 m61 m62 m63 f0 f1 f2 f3 f4 f5 nisref_matrix

* BUFFER
xbuffer vdd vss ibuf vmat vref vref nisref_buffer

* COMPARATOR
xcomparator vdd vss icmp vref vtarget cmp_en cmp nisref_comparator

* ESTIMATED WIRE LOADS
cwire_vmat vmat vss 10f
cwire_vref vref vss 20f
cwire_vbp vbp vss 10f
cwire_vbc vbc vss 10f
cwire_ibuf ibuf vss 5f
cwire_icmp icmp vss 5f

.ends nisref_core

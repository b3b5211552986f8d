.subckt mixer_load INP INN VSS
XMp1 VSS INP VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMp2 VSS INP VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XPp INP VSS cparasitic c=40f
XMn1 VSS INN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMn2 VSS INN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XPn INN VSS cparasitic c=40f
.ends mixer_load

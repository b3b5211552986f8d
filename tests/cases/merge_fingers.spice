* three fingers of one pair device, one finger written the other way round, a cap
.subckt cell TA TB TAIL VSS
X0 TA TB TAIL VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 TA TB TAIL VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 TAIL TB TA VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 TA TB TAIL VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 TA VSS cap_cmim l=5u w=5u
C0 TA TB 4.5e-15
.ends cell

* hand-written test case for layout/merge_parallel.py (in Magic's extracted form; not from a run)
.subckt t a b g vss
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X1 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=0.5p pd=3u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=25p ps=269u w=2u l=0.13u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.13u pre_layout=0 rfmode=1
X5 a b cap_cmim l=26u w=26u
X6 b a cap_cmim l=26u w=26u
X7 a b cap_cmim l=26u w=26u
X8 a g vss rhigh l=52.03u w=0.5u b=51 ps=0.18u
X9 g a vss rhigh l=52.03u w=0.5u b=51 ps=0.18u
C0 a vss 1.5e-15
C1 a b 2e-15
.ends t

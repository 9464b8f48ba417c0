# A copy of design/dac8.toml with the tree select, written for the tree tests; not sized by bohtap size.

sweep = "build/ron"
r_c_ohm = 1071.9
r_f_ohm = 3999.4
r_le_ohm = 792.5
bottom = ["w1_l130", "w2_l130", "w2_l130", "w2_l130", "w4_l130", "w4_l200", "w8_l300", "w16_l300", "w32_l200", "w16_l130", "w8_l130", "w4_l130", "w2_l130", "w2_l130", "w2_l130", "w2_l130"]
top = ["w2_l130", "w2_l130", "w2_l130", "w4_l130", "w4_l200", "w8_l300", "w16_l300", "w32_l200", "w16_l130", "w8_l130", "w4_l130", "w2_l130", "w2_l130", "w2_l130", "w2_l130", "w1_l130"]
select = "w2_l300"
style = "tree"
cell_area_um2 = 3068.4

[rc_unit]
width_nm = 4000
length_nm = 8000

[rf_unit]
width_nm = 500
length_nm = 7600

[rle_unit]
width_nm = 500
length_nm = 1285

# design/dac8.toml with every switch w8_l300

sweep = "build/ron"
r_c_ohm = 747.9
r_f_ohm = 3499.2
r_le_ohm = 800.2
bottom = ["w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300"]
top = ["w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300", "w8_l300"]
select = "w8_l300"
style = "decoded"
cell_area_um2 = 2679.6

[rc_unit]
width_nm = 4000
length_nm = 5500

[rf_unit]
width_nm = 500
length_nm = 6615

[rle_unit]
width_nm = 500
length_nm = 1300

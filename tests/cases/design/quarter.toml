# design/dac8.toml with every switch width divided by 4, and w1 taken to w0p5

sweep = "build/ron"
r_c_ohm = 1071.9
r_f_ohm = 3999.4
r_le_ohm = 792.5
bottom = ["w0p5_l130", "w0p5_l130", "w0p5_l130", "w0p5_l130", "w1_l130", "w1_l200", "w2_l300", "w4_l300", "w8_l200", "w4_l130", "w2_l130", "w1_l130", "w0p5_l130", "w0p5_l130", "w0p5_l130", "w0p5_l130"]
top = ["w0p5_l130", "w0p5_l130", "w0p5_l130", "w1_l130", "w1_l200", "w2_l300", "w4_l300", "w8_l200", "w4_l130", "w2_l130", "w1_l130", "w0p5_l130", "w0p5_l130", "w0p5_l130", "w0p5_l130", "w0p5_l130"]
select = "w0p5_l300"
style = "decoded"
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

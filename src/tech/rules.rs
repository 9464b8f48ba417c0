// Rule values in nm, from the SG13G2 layout rules document (section in the comment)

pub const GRID: i32 = 5; // 3.1 drawing grid

// NWELL
pub const NW_ENCLOSE_PACTIV: i32 = 310; // NW.c, 5.1
pub const NW_SPACE_NACTIV: i32 = 310; // NW.d, 5.1
pub const NW_ENCLOSE_TIE: i32 = 240; // NW.e, 5.1
pub const NW_SPACE_OTHER_NET: i32 = 1800; // NW.b1, 5.1

// ACTIV
pub const ACT_WIDTH: i32 = 150; // Act.a, 5.5
pub const ACT_AREA_NM2: i64 = 122_000; // Act.d, 5.5 (0.122 um2)

// GATPOLY
pub const GAT_WIDTH: i32 = 130; // Gat.a, 5.8
pub const GAT_SPACE: i32 = 180; // Gat.b, 5.8
pub const GAT_ENDCAP: i32 = 180; // Gat.c, 5.8
pub const GAT_SPACE_ACTIV: i32 = 70; // Gat.d, 5.8

// PSD
pub const PSD_ENCLOSE_PACTIV_PWELL: i32 = 30; // pSD.c1, 5.10
pub const PSD_ENCLOSE_PGATE: i32 = 300; // pSD.i, 5.10
pub const PSD_SPACE_NGATE: i32 = 300; // pSD.j, 5.10
pub const PSD_SPACE_NACTIV_NWELL: i32 = 30; // pSD.d1, 5.10
pub const PSD_ENCLOSE_PRES: i32 = 180; // pSD.n, 5.10 and Rppd.b, 6.3
pub const PSD_AREA_NM2: i64 = 250_000; // pSD.k, 5.10

// EXTBLOCK
pub const EXTB_SPACE_PSD: i32 = 310; // EXTB.c, 5.12

// SALBLOCK
pub const SAL_SPACE: i32 = 420; // Sal.b, 5.13
pub const SAL_EXTEND_POLY: i32 = 200; // Sal.c, 5.13

// CONT
pub const CNT_SIZE: i32 = 160; // Cnt.a, 5.14
pub const CNT_SPACE: i32 = 180; // Cnt.b, 5.14
pub const CNT_ENCLOSE: i32 = 70; // Cnt.c and Cnt.d, 5.14
pub const CNT_POLY_SPACE_ACTIV: i32 = 140; // Cnt.e, 5.14
pub const CNT_SPACE_GATE: i32 = 110; // Cnt.f, 5.14

// METAL1
pub const M1_WIDTH: i32 = 160; // M1.a, 5.16
pub const M1_SPACE: i32 = 180; // M1.b, 5.16
pub const M1_ENDCAP_CNT: i32 = 50; // M1.c1, 5.16
pub const M1_AREA_NM2: i64 = 90_000; // M1.d, 5.16

// VIA1 AND METAL2
pub const V1_SIZE: i32 = 190; // V1.a, 5.19
pub const V1_SPACE: i32 = 220; // V1.b, 5.19
pub const V1_ENCLOSE_M1: i32 = 10; // V1.c, 5.19
pub const V1_ENDCAP_M1: i32 = 50; // V1.c1, 5.19
pub const M2_WIDTH: i32 = 200; // Mn.a, 5.17
pub const M2_SPACE: i32 = 210; // Mn.b, 5.17
pub const M2_ENCLOSE_V1: i32 = 5; // Mn.c, 5.17
pub const M2_ENDCAP_V1: i32 = 50; // Mn.c1, 5.17
pub const M2_AREA_NM2: i64 = 144_000; // Mn.d, 5.17

// VIA2 AND METAL3
pub const V2_SIZE: i32 = 190; // V2.a, 5.20
pub const V2_ENCLOSE_M2: i32 = 5; // V2.c, 5.20
pub const V2_ENDCAP_M2: i32 = 50; // V2.c1, 5.20
pub const M3_WIDTH: i32 = 200; // M3.a, 5.17
pub const M3_SPACE: i32 = 210; // M3.b, 5.17
pub const M3_ENCLOSE_V2: i32 = 5; // M3.c, 5.17
pub const M3_ENDCAP_V2: i32 = 50; // M3.c1, 5.17
pub const M3_AREA_NM2: i64 = 144_000; // M3.d, 5.17

// RPPD
pub const RPPD_WIDTH: i32 = 500; // Rppd.a, 6.3
pub const RPPD_SAL_SPACE_CNT: i32 = 200; // Rppd.c, 6.3 (exact)
pub const RPPD_EXTB_ENCLOSE: i32 = 180; // Rppd.d, 6.3
pub const RPPD_SAL_LENGTH: i32 = 500; // Rppd.e, 6.3

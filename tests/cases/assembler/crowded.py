# =============================================================================
# crowded.py          flip-flop rows past the fixed-order track search
# =============================================================================

N_ROW = [
    (0.260, "CLK_B MN1@0.515 VSS MN3@1.025 ~CLK_G_X MN2@1.535 CLK_G"),
    (2.300, "CLK_N MN4@2.555 VSS"),
    (3.320, "VSS MNMC@3.575 MC MRMC@4.085 VSS"),
    (4.850, "MC MXMC@5.105 D_P"),
    (5.870, "RST_MC MN16@6.125 VSS"),
    (6.890, "D_N MN8@7.145 VSS MN9@7.655 D_X"),
    (8.420, "D_P MN10@8.675 VSS"),
    (9.440, "VSS MNMA@9.695 MA MRMA@10.205 VSS"),
    (10.970, "MA MXMA@11.225 D_P"),
    (11.990, "RST_MA MN15@12.245 VSS"),
    (13.010, "RST_SA MN17@13.265 VSS"),
    (14.030, "VSS MRSA@14.285 SA MNSA@14.795 VSS"),
    (16.070, "MB_N MN11@16.325 VSS"),
    (17.090, "VSS MNMB@17.345 MB MXMB@17.855 D_N"),
    (18.620, "RST_SC MN18@18.875 VSS"),
    (19.640, "VSS MRSC@19.895 SC MNSC@20.405 VSS"),
    (21.680, "MD_N MN13@21.935 VSS"),
    (22.700, "VSS MNMD@22.955 MD MXMD@23.465 D_N"),
    (24.230, "SB MNSB@24.485 VSS"),
    (25.760, "MC_N MN12@26.015 VSS"),
    (26.780, "VSS MN19@27.035 Q"),
    (27.800, "SD MNSD@28.055 VSS"),
    (29.330, "MA_N MN14@29.585 VSS"),
]

P_ROW = [
    (0.260, "CLK_B MP1@0.515 VDD MP3@1.025 CLK_G MP2@1.535 VDD MP4@2.045 CLK_N"),
    (3.830, "MC MPMC@4.085 VDD"),
    (5.870, "RST_MC MP16@6.125 VDD"),
    (6.890, "D_N MP8@7.145 VDD MP9@7.655 D_X"),
    (8.420, "D_P MP10@8.675 VDD"),
    (9.950, "MA MPMA@10.205 VDD"),
    (11.990, "RST_MA MP15@12.245 VDD"),
    (13.010, "RST_SA MP17@13.265 VDD"),
    (15.050, "VDD MPSA@15.305 SA MXSA@15.815 MB_N MP11@16.325 VDD"),
    (17.600, "MB MPMB@17.855 VDD"),
    (18.620, "RST_SC MP18@18.875 VDD"),
    (20.660, "VDD MPSC@20.915 SC MXSC@21.425 MD_N MP13@21.935 VDD"),
    (23.210, "MD MPMD@23.465 VDD"),
    (24.740, "VDD MPSB@24.995 SB MXSB@25.505 MC_N MP12@26.015 VDD"),
    (26.780, "VDD MP19@27.035 Q"),
    (28.310, "VDD MPSD@28.565 SD MXSD@29.075 MA_N MP14@29.585 VDD"),
]

PINS = {}

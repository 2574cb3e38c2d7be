# =============================================================================
# dfrbpq_draft.py          rh_dfrbpq_1 rows the track search cannot route yet
# =============================================================================

# Master nodes in the order MA MC MB MD left of the clock buffers, slave nodes
# SA SC SB SD right of them, each slave node beside the inverter that writes
# it. CLK_N and CLK_P share the middle Metal1 track.

N_ROW = [
    (0.410, "D_X MN9@0.665 VSS@0.920"),
    (1.430, "VSS MRMA@1.685 MA MNMA@2.195 VSS@2.450"),
    (2.960, "MA MXMA@3.215 D_P MN10@3.725 VSS@3.980"),
    (5.330, "VSS MRMC@5.585 MC MNMC@6.095 VSS@6.350"),
    (6.860, "MC MXMC@7.115 D_P@7.370"),
    (7.880, "VSS MN15@8.135 RST_A@8.390"),
    (9.230, "VSS MNMB@9.485 MB MXMB@9.995 D_N MN8@10.505 VSS@10.760"),
    (11.270, "VSS MN16@11.525 RST_C@11.780"),
    (12.290, "VSS MNMD@12.545 MD MXMD@13.055 D_N@13.310"),
    (13.820, "CLK_N MN5@14.075 VSS MN6@14.585 CLK_N MN7@15.585 VSS@15.840"),
    (16.370, "CLK_P MN4@16.625 VSS MN3@17.145 ~CLK_G_X MN2@17.455 CLK_G@17.710"),
    (18.920, "VSS MRSA@19.175 SA MNSA@19.685 VSS@19.940"),
    (20.450, "SA MXSA@20.705 MB_N MN11@21.215 VSS@21.470"),
    (21.980, "VSS MN19@22.235 Q@22.490"),
    (23.000, "VSS MRSC@23.255 SC MNSC@23.765 VSS@24.020"),
    (24.530, "SC MXSC@24.785 MD_N MN13@25.295 VSS@25.550"),
    (26.900, "VSS MNSB@27.155 SB MXSB@27.665 MC_N MN12@28.175 VSS@28.430"),
    (29.780, "VSS MNSD@30.035 SD MXSD@30.545 MA_N MN14@31.055 VSS@31.310"),
]

P_ROW = [
    (0.410, "D_X MP9@0.665 VDD@0.920"),
    (1.430, "VDD MPMA@1.685 MA@1.940"),
    (3.470, "D_P MP10@3.725 VDD@3.980"),
    (5.330, "VDD MPMC@5.585 MC@5.840"),
    (7.880, "VDD MP15@8.135 RST_A@8.390"),
    (8.900, "VDD MPMB@9.155 MB@9.410"),
    (10.250, "D_N MP8@10.505 VDD@10.760"),
    (11.270, "VDD MP16@11.525 RST_C@11.780"),
    (12.290, "VDD MPMD@12.545 MD@12.800"),
    (13.820, "CLK_N MP5@14.075 ~CLK_N_X1 MP6@14.585 ~CLK_N_X2 MP7@15.585 VDD@15.840"),
    (16.370, "CLK_P MP4@16.625 VDD MP3@17.145 CLK_G MP2@17.655 VDD@17.910"),
    (18.920, "VDD MPSA@19.175 SA@19.430"),
    (20.960, "MB_N MP11@21.215 VDD@21.470"),
    (21.980, "VDD MP19@22.235 Q@22.490"),
    (23.000, "VDD MPSC@23.255 SC@23.510"),
    (25.040, "MD_N MP13@25.295 VDD@25.550"),
    (26.390, "VDD MPSB@26.645 SB@26.900"),
    (27.920, "MC_N MP12@28.175 VDD@28.430"),
    (29.270, "VDD MPSD@29.525 SD@29.780"),
    (30.800, "MA_N MP14@31.055 VDD@31.310"),
]

PINS = {
    "CLK": (15.35, 1),
    "D": (4.6, 1),
    "RESET_B": (10.52, 3),
    "Q": (21.225, 1),
}

STORAGE = [('MA', 'MB', 'MC', 'MD'), ('SA', 'SB', 'SC', 'SD')]

TRACKS = {
    "CLK_N": ("Metal1", 2),
    "CLK_P": ("Metal1", 2),
}

# =============================================================================
# rh_dfrbpq_1.py          cell plan of the DICE flip-flop
# =============================================================================

# Pins at the cell ends: D, CLK and RESET_B run at the left end on Metal1
# tracks 1, 2 and 3, Q at the right end, so no pin run blocks Metal3 where
# the storage nodes cross. Left to right: the data inverters, the master
# (MA MC MB MD, each A and C node beside its own reset inverter), the clock
# buffers, the slave (SA SC SD SB, each slave node beside the inverter that
# writes it) and the output inverter beside SB. CLK_N and CLK_P share Metal1
# track 2, CLK and RESET_B take Metal3 tracks 2 and 7 from taps right of
# their runs. The x positions were first computed from the contacted and
# series pitches by a scratch script that is not kept; this file is the
# source from here on.

# -----------------------------------------------------------------------------
# Rows: (x of the first contact in um, strip)
# -----------------------------------------------------------------------------

N_ROW = [
    (2.530, "D_N MN8@2.785 VSS MN9@3.295 D_X@3.550"),
    (4.060, "RST_A MN15@4.315 VSS MRMA@4.825 MA MNMA@5.335 VSS@5.590"),
    (6.610, "MA MXMA@6.865 D_P MN10@7.375 VSS@7.630"),
    (8.470, "RST_C MN16@8.725 VSS MRMC@9.235 MC MNMC@9.745 VSS@10.000"),
    (11.020, "MC MXMC@11.275 D_P@11.530"),
    (13.390, "VSS MNMB@13.645 MB MXMB@14.155 D_N@14.410"),
    (16.270, "VSS MNMD@16.525 MD MXMD@17.035 D_N@17.290"),
    (17.800, "CLK_N MN5@18.055 VSS MN6@18.565 CLK_N MN7@19.565 VSS@19.820"),
    (20.350, "CLK_P MN4@20.605 VSS MN2@21.115 ~CLK_G_X MN3@21.625 CLK_G@21.880"),
    (22.900, "RST_SA MN17@23.155 VSS MRSA@23.665 SA MNSA@24.175 VSS@24.430"),
    (25.450, "SA MXSA@25.705 MB_N MN11@26.215 VSS@26.470"),
    (27.310, "RST_SC MN18@27.565 VSS MRSC@28.075 SC MNSC@28.585 VSS@28.840"),
    (29.860, "SC MXSC@30.115 MD_N MN13@30.625 VSS@30.880"),
    (32.230, "VSS MNSD@32.485 SD MXSD@32.995 MA_N MN14@33.505 VSS@33.760"),
    (34.600, "VSS MN12@34.855 MC_N MXSB@35.365 SB MNSB@35.875 VSS@36.130"),
    (37.150, "VSS MN19@37.405 Q@37.660"),
]

P_ROW = [
    (2.530, "D_N MP8@2.785 VDD MP9@3.295 D_X@3.550"),
    (4.060, "RST_A MP15@4.315 VDD MPMA@4.825 MA@5.080"),
    (7.120, "D_P MP10@7.375 VDD@7.630"),
    (8.470, "RST_C MP16@8.725 VDD MPMC@9.235 MC@9.490"),
    (13.390, "VDD MPMB@13.645 MB@13.900"),
    (16.270, "VDD MPMD@16.525 MD@16.780"),
    (17.800, "CLK_N MP5@18.055 ~CLK_N_X1 MP6@18.565 ~CLK_N_X2 MP7@19.565 VDD@19.820"),
    (20.350, "CLK_P MP4@20.605 VDD MP2@21.115 CLK_G MP3@21.625 VDD@21.880"),
    (22.900, "RST_SA MP17@23.155 VDD MPSA@23.665 SA@23.920"),
    (25.960, "MB_N MP11@26.215 VDD@26.470"),
    (27.310, "RST_SC MP18@27.565 VDD MPSC@28.075 SC@28.330"),
    (30.370, "MD_N MP13@30.625 VDD@30.880"),
    (31.720, "VDD MPSD@31.975 SD@32.230"),
    (33.250, "MA_N MP14@33.505 VDD@33.760"),
    (34.600, "VDD MP12@34.855 MC_N@35.110"),
    (36.130, "SB MPSB@36.385 VDD@36.640"),
    (37.150, "VDD MP19@37.405 Q@37.660"),
]

# -----------------------------------------------------------------------------
# Pins: (start of the Metal1 run in um, Metal1 track)
# -----------------------------------------------------------------------------

PINS = {
    "D": (0.09, 1),
    "CLK": (0.09, 2),
    "RESET_B": (0.09, 3),
    "Q": (37.97, 2),
}

STORAGE = [('MA', 'MB', 'MC', 'MD'), ('SA', 'SB', 'SC', 'SD')]

TRACKS = {
    "CLK_N": ("Metal1", 2),
    "CLK_P": ("Metal1", 2),
    "CLK": ("Metal3", 2),
    "RESET_B": ("Metal3", 7),
}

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
    (8.980, "RST_C MN16@9.235 VSS MRMC@9.745 MC MNMC@10.255 VSS@10.510"),
    (11.530, "MC MXMC@11.785 D_P@12.040"),
    (13.900, "VSS MNMB@14.155 MB MXMB@14.665 D_N@14.920"),
    (16.780, "VSS MNMD@17.035 MD MXMD@17.545 D_N@17.800"),
    (18.310, "CLK_N MN5@18.565 VSS MN6@19.075 CLK_N MN7@20.075 VSS@20.330"),
    (20.860, "CLK_P MN4@21.115 VSS MN2@21.625 ~CLK_G_X MN3@22.135 CLK_G@22.390"),
    (23.410, "RST_SA MN17@23.665 VSS MRSA@24.175 SA MNSA@24.685 VSS@24.940"),
    (25.960, "SA MXSA@26.215 MB_N MN11@26.725 VSS@26.980"),
    (28.330, "RST_SC MN18@28.585 VSS MRSC@29.095 SC MNSC@29.605 VSS@29.860"),
    (30.880, "SC MXSC@31.135 MD_N MN13@31.645 VSS@31.900"),
    (33.250, "VSS MNSD@33.505 SD MXSD@34.015 MA_N MN14@34.525 VSS@34.780"),
    (35.620, "VSS MN12@35.875 MC_N MXSB@36.385 SB MNSB@36.895 VSS@37.150"),
    (38.170, "VSS MN19@38.425 Q@38.680"),
]

P_ROW = [
    (2.530, "D_N MP8@2.785 VDD MP9@3.295 D_X@3.550"),
    (4.060, "RST_A MP15@4.315 VDD MPMA@4.825 MA@5.080"),
    (7.120, "D_P MP10@7.375 VDD@7.630"),
    (8.980, "RST_C MP16@9.235 VDD MPMC@9.745 MC@10.000"),
    (13.900, "VDD MPMB@14.155 MB@14.410"),
    (16.780, "VDD MPMD@17.035 MD@17.290"),
    (18.310, "CLK_N MP5@18.565 ~CLK_N_X1 MP6@19.075 ~CLK_N_X2 MP7@20.075 VDD@20.330"),
    (20.860, "CLK_P MP4@21.115 VDD MP2@21.625 CLK_G MP3@22.135 VDD@22.390"),
    (23.410, "RST_SA MP17@23.665 VDD MPSA@24.175 SA@24.430"),
    (26.470, "MB_N MP11@26.725 VDD@26.980"),
    (28.330, "RST_SC MP18@28.585 VDD MPSC@29.095 SC@29.350"),
    (31.390, "MD_N MP13@31.645 VDD@31.900"),
    (32.740, "VDD MPSD@32.995 SD@33.250"),
    (34.270, "MA_N MP14@34.525 VDD@34.780"),
    (35.620, "VDD MP12@35.875 MC_N@36.130"),
    (37.150, "SB MPSB@37.405 VDD@37.660"),
    (38.170, "VDD MP19@38.425 Q@38.680"),
]

# -----------------------------------------------------------------------------
# Pins: (start of the Metal1 run in um, Metal1 track)
# -----------------------------------------------------------------------------

PINS = {
    "D": (0.09, 1),
    "CLK": (0.09, 2),
    "RESET_B": (0.09, 3),
    "Q": (38.99, 2),
}

STORAGE = [('MA', 'MB', 'MC', 'MD'), ('SA', 'SB', 'SC', 'SD')]

TRACKS = {
    "CLK_N": ("Metal1", 2),
    "CLK_P": ("Metal1", 2),
    "CLK": ("Metal3", 2),
    "RESET_B": ("Metal3", 7),
}

# =============================================================================
# crossing_8.py          eight-net crossing cell, written by make_crossing.py
# =============================================================================

SITES = 57

N_ROW = [
    (1, "N1 MNL1 VSS MNL2 N2"),
    (7, "N3 MNL3 VSS MNL4 N4"),
    (13, "N5 MNL5 VSS MNL6 N6"),
    (19, "N7 MNL7 VSS MNL8 N8"),
    (29, "Y1 MNR1 VSS MNR2 Y2"),
    (35, "Y3 MNR3 VSS MNR4 Y4"),
    (41, "Y5 MNR5 VSS MNR6 Y6"),
    (47, "Y7 MNR7 VSS MNR8 Y8"),
]

P_ROW = [
    (1, "N1 MPL1 VDD MPL2 N2"),
    (7, "N3 MPL3 VDD MPL4 N4"),
    (13, "N5 MPL5 VDD MPL6 N6"),
    (19, "N7 MPL7 VDD MPL8 N8"),
    (29, "Y1 MPR1 VDD MPR2 Y2"),
    (35, "Y3 MPR3 VDD MPR4 Y4"),
    (41, "Y5 MPR5 VDD MPR6 Y6"),
    (47, "Y7 MPR7 VDD MPR8 Y8"),
]

ROUTES = {
    "N1": 1,
    "N2": 2,
    "N3": 3,
    "N4": 4,
    "N5": 5,
    "N6": 6,
    "N7": 7,
    "N8": 1,
}

PINS = []

# =============================================================================
# pin_blocked.py          pin A7 under all seven tracks, by make_crossing.py
# =============================================================================

SITES = 53

N_ROW = [
    (1, "N1 MNL1 VSS MNL2 N2"),
    (7, "N3 MNL3 VSS MNL4 N4"),
    (13, "N5 MNL5 VSS MNL6 N6"),
    (19, "N7 MNL7 VSS"),
    (27, "Y1 MNR1 VSS MNR2 Y2"),
    (33, "Y3 MNR3 VSS MNR4 Y4"),
    (39, "Y5 MNR5 VSS MNR6 Y6"),
    (45, "Y7 MNR7 VSS"),
]

P_ROW = [
    (1, "N1 MPL1 VDD MPL2 N2"),
    (7, "N3 MPL3 VDD MPL4 N4"),
    (13, "N5 MPL5 VDD MPL6 N6"),
    (19, "N7 MPL7 VDD"),
    (27, "Y1 MPR1 VDD MPR2 Y2"),
    (33, "Y3 MPR3 VDD MPR4 Y4"),
    (39, "Y5 MPR5 VDD MPR6 Y6"),
    (45, "Y7 MPR7 VDD"),
]

ROUTES = {
    "N1": 1,
    "N2": 2,
    "N3": 3,
    "N4": 4,
    "N5": 5,
    "N6": 6,
    "N7": 7,
}

PINS = ["A7"]

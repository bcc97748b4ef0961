# ==============================================================================
#  wake_drv.py   floorplan of the gated wake driver
# ==============================================================================

# Device sizes and nets come from the schematic netlist, and this file says
# where each device goes. The block is drawn by layout/block.py wake_drv.

CELL = "wake_drv"

# ------------------------------------------------------------------------------
#  Rows
# ------------------------------------------------------------------------------

# Each row runs left to right. A tuple is one stack, whose devices share
# diffusion in the order given, and a number is extra space in um.
NMOS = [
    ("1_MNI",),
    ("1_MNVG",),
    ("1_MNVS",),
    ("1_MNVI",),
    ("1_MNS", "1_MNSC"),
    ("1_MNLW",),
    ("1_MNR", "1_MNRC"),
    ("1_MNBV", "1_MNBD", "1_MNLB"),
    0.2,
    ("1_MNLQ", "1_MNQD", "1_MNO"),
    0.1,
    ("2_MN1", "2_MN2"),
    0.1,
    ("2_MN3",),
    ("2_MN4",),
]

# n-wells left to right, each with its supply, above the channel
WELLS = [
    ("VDDL", [
        ("1_MPI",),
    ]),
    ("VDDH", [
        ("1_MPVP",),
        ("1_MPVI",),
        ("1_MPS2", "1_MPS1", "1_MPSR"),
        ("1_MPR2", "1_MPR1"),
        0.1,
        ("1_MPRR",),
        ("1_MPLB",),
        ("1_MPO",),
        ("1_MPLQ",),
        ("1_MPQV",),
        ("2_MP1", "2_MP2"),
        ("2_MP3",),
        ("2_MP4",),
    ]),
]

# ------------------------------------------------------------------------------
#  Final stage and supplies
# ------------------------------------------------------------------------------

# devices drawn with via columns, supply straps and the output plate, with
# their stacks starting at the same x
FINAL = ["2_MN4", "2_MP4"]
ALIGN = [("2_MN4", "2_MP4")]

# driver chain: its supplies run on the final stage's straps, and its NMOS
# sources keep apart from the ring
DRIVER = ["2_MN1", "2_MN2", "2_MN3", "2_MN4", "2_MP1", "2_MP2", "2_MP3", "2_MP4"]

# well supplies used on gates, fed from the source strips of these devices
FEEDS = {"VDDH": "1_MPVP", "VDDL": "1_MPI"}

# metal levels of the supply straps and of the output plate, and the vias
# per strip in each column of the final stage
STRAPS      = (2, 3, 4, 5)
PLATE       = (4, 5)
COLUMN_VIAS = 4

# space between stacks, and depth of the driver's ground below the row (um)
SPACE = 0.5
DROP  = 0.8

# ------------------------------------------------------------------------------
#  Tracks and pins
# ------------------------------------------------------------------------------

# nets whose lanes take more than one riser, for a lower resistance
RISERS = {"2_S3": 3}

# complementary nets that never take neighbouring tracks
APART = [("1_Q", "1_QB"), ("LS", "1_QB"), ("IN", "1_INB"), ("1_DS", "1_DR")]

PINS = {
    "IN":   "track",
    "OUT":  "plate",
    "VDDL": "rail",
    "VDDH": "strap",
    "VSS":  "strap",
}

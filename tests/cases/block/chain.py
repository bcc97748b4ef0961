# ==============================================================================
#  chain.py   floorplan of the test chain
# ==============================================================================

CELL = "chain"

NMOS = [("MN1",), ("MN2",)]
WELLS = [("VDDH", [("MP1",), ("MP2",)])]

ALIGN = [("MN2", "MP2")]
FINAL = ["MN2", "MP2"]
DRIVER = ["MN1", "MN2", "MP1", "MP2"]

PINS = {"A": "track", "Y": "plate", "VDDH": "strap", "VSS": "strap"}

"""SKY130 layers and drawing rules"""

# GDS layer and datatype of each drawn layer
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}

# Text layers that Magic and KLayout read as net labels
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# Manufacturing grid in nm
GRID = 5

# Contacts, in nm
CONTACT = 170          # licon and mcon side
CONTACT_PITCH = 360    # keeps mcon spacing 0.19 in stacked columns
RING_CONTACT_PITCH = 2000  # tap ring cuts, sparse because each cut is a node of the extracted supply net
VIA1 = 150
VIA2 = 200
VIA3 = 200
VIA4 = 800

# Transistor geometry, in nm
SOURCE_DRAIN = 280     # licon plus 0.055 to the gate on each side
DIFF_CONTACT_END = 60  # diff past licon along the finger
GATE_END = 130         # poly endcap past diff
BAR_GAP = 150          # diff to the gate contact bar
BAR_HEIGHT = 320
BAR_CONTACT_TOP = 250  # diff to the top of a bar licon, 0.235 for pdiff
BAR_WIDTH = 370        # narrowest bar that holds a licon and a via1 landing
POLY_SPACE = 210
ISLAND_GAP = 400
IMPLANT_MARGIN = 125
NPC_MARGIN = 100

# Metal stacks, in nm
STRIP = 260            # met1 over a source or drain column
LI_END = 100           # li past the end licons of a column
BUS = 300              # met2 bus and channel track height
ROW_PITCH = 500
VIA1_END = 85
VIA2_END = 85
STUB = 330             # met3 column width
STUB_PITCH = 650
PAD = 370              # met2 under a stacked via1 and via2

# Guard rings, in nm
RING = 290
RING_SIDE = 600        # diff to the ring's inner edge
NWELL_MARGIN = 180

# MIM capacitors, in nm
PLATE_MARGIN = 200     # met3 bottom plate past capm
CAP_GAP = 2000         # capm to capm
VIA3_PITCH = 800
VIA3_INSET = 220       # capm edge to via3
TAB_LENGTH = 1200

# Supply straps, in nm
STRAP = 4000           # met4 vss strap over the nfet row and met5 vdd strap over the pfet row
VIA3_ENCLOSURE = 65    # met3 and met4 past via3
VIA4_PAD = 1180        # met4 under a via4, 0.19 past it
VIA4_ENCLOSURE = 310   # met5 past via4
VIA4_PITCH = 1600
MET4_SPACE = 300

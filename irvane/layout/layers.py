# ------------------------------------------------------------------------------
# layers.py: sky130A GDS layer and datatype numbers
# ------------------------------------------------------------------------------

# wells, diffusion and implants
NWELL    = (64, 20)
DIFF     = (65, 20)
TAP      = (65, 44)
NSDM     = (93, 44)
PSDM     = (94, 20)
LVTN     = (125, 44)
NPC      = (95, 20)

# poly and contacts
POLY     = (66, 20)
LICON    = (66, 44)

# interconnect, drawn and pin
LI       = (67, 20)
LI_PIN   = (67, 16)
MCON     = (67, 44)
MET1     = (68, 20)
MET1_PIN = (68, 16)
VIA      = (68, 44)
MET2     = (69, 20)
MET2_PIN = (69, 16)
VIA2     = (69, 44)
MET3     = (70, 20)
MET3_PIN = (70, 16)
VIA3     = (70, 44)
MET4     = (71, 20)
MET4_PIN = (71, 16)
VIA4     = (71, 44)
MET5     = (72, 20)

# cell outline
BOUNDARY = (235, 4)

# datatypes of the interconnect layers
DRAWN = 20
PIN   = 16

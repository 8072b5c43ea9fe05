# ----------------------------------------------------------------------------
# drawn.py   device tables of the comparator and bias cells
# ----------------------------------------------------------------------------
NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

# --------------------------------------------------- fe_comparator devices ---

BIAS_UNIT    = (NFET, 1.0, 2.0)       # 62.5 nA a finger from the 125 nA of fe_bias
BIAS_FINGERS = {"nb": 2, "tail": 5, "ctail": 1, "s2": 3}
PAIR         = (NFET, 1.0, 0.5, 4)    # preamp pair, 4 um a side
LOAD         = (PFET, 1.0, 2.0, 5)    # preamp current-source loads, set by the CMFB
CMFB_DIODE   = 1                      # fingers of LOAD's size on vcp
CMFB_PAIR    = (NFET, 1.0, 1.0, 1)
SECOND       = (NFET, 1.0, 0.5, 2)
SECOND_P     = (PFET, 1.0, 1.0, 1)    # the three mirrors of the output stage
SECOND_N     = (NFET, 1.0, 1.0, 1)
SWITCH_N     = (NFET, 0.42, 0.15)
SWITCH_P     = (PFET, 0.42, 0.35)
LOGIC_N      = (NFET, 0.42, 0.15)
LOGIC_P      = (PFET, 0.42, 1.0)
ENABLE       = (NFET, 2.0, 0.5, 2)    # passes ibias at ss_cold with ibias below vdd
CUT          = (NFET, 1.0, 0.15, 1)

# ----------------------------------------------------- fe_switches drivers ---

# The widths keep the gate edges of the extracted fe_switches well inside the
# 10 ns gap; at 0.42 um the edges took 10 to 40 ns and the charge per event
# rose from 0.33 mV to 1.83 mV at tt.
DRIVER_N     = (NFET, 1.0, 0.5)
DRIVER_P     = (PFET, 2.0, 1.0)

# The resistor between the preamp outputs sets the gain to 8 or more and clamps
# the swing at the tail current times half of it, so the preamp never rails.
LOAD_RES     = (62, 10.64)            # units and body, 1.9 MOhm a half at the sheet value
THRESHOLD    = (40, 7)                # divider units, tap distance from each end

# -------------------------------------------------- fe_bias branch fingers ---

REFERENCE_N = 4
REFERENCE_P = 2
CASCODE     = 2
STACK       = 1
OUTPUTS     = {"ib_ota": 4, "ib_inc": 2, "ib_dec": 2}

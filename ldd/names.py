DUT = "xdut"
INPUT_BUFFER = "xinbuf"
PREDRIVER = "xpredrv"
GATE_DRIVER = "xgdrv"
CORE = "xcore"
BIAS = "xbias"
SEQUENCER = "xseq"
ANALOG_BLOCKS = (INPUT_BUFFER, PREDRIVER, GATE_DRIVER, CORE, BIAS)

SUPPLY_18 = "v18"
SUPPLY_33 = "v33"
REFERENCE = "vreference"
NODE_18 = "vdd18"
NODE_33 = "vdd33"
GROUND_NAMES = ("0", "gnd")

TERMINATION_P = "termp"
TERMINATION_N = "termn"
OUTPUT_P = "outp"
OUTPUT_N = "outn"

# most significant first
IMOD_PINS = ("imod3", "imod2", "imod1", "imod0")

G2_P = f"{DUT}.g2p"
G2_N = f"{DUT}.g2n"
MID_P = f"{DUT}.{CORE}.midp"
MID_N = f"{DUT}.{CORE}.midn"

LOW_VOLTAGE_MOS = r"sky130_fd_pr__(special_)?[np]fet_01v8(_lvt|_hvt)?"

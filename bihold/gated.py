import re

KIT_PREFIX = "sky130_fd_sc_hd__"

# The kit flops that the specification's kit-median gate judges, each on its own.
GATED_FLOPS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__edfxtp_1")

# Every family built on the gated flops' cores, at any drive: never in a training or validation set.
GATED_FAMILIES = ("dfxtp", "dfxbp", "edfxtp", "edfxbp", "sdfxtp", "sdfxbp", "sedfxtp", "sedfxbp")

# The flops with set, reset or both, which the estimate may train and validate on.
ALLOWED_FAMILIES = ("dfrtp", "dfrtn", "dfrbp", "dfstp", "dfsbp", "dfbbp", "dfbbn",
                    "sdfrtp", "sdfrtn", "sdfrbp", "sdfstp", "sdfsbp", "sdfbbp", "sdfbbn")

DRIVE = re.compile(r"_\d+$")


def family(name):
    """The family of a kit cell name: sky130_fd_sc_hd__dfrtp_4 and dfrtp_4 are both dfrtp."""
    short = name[len(KIT_PREFIX):] if name.startswith(KIT_PREFIX) else name
    return DRIVE.sub("", short)


def on_gated_core(name):
    return family(name) in GATED_FAMILIES


def allowed_flop(name):
    return family(name) in ALLOWED_FAMILIES

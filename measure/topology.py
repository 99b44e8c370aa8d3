# name, type, drain, gate, source, body
# Each node other than ground ("0") is read from the rawfile vector of the same name.

DEVICES = (
    # SWITCHES
    ("ms1", "p", "n1", "gate1", "vbat", "well1"),
    ("ms2", "p", "n2", "gate2", "n1", "well2"),
    ("ms3", "p", "n3", "gate3", "n2", "well3"),
    ("ms4", "p", "vout", "gate4", "n3", "well4"),
    ("msw1", "p", "w1", "gatew1", "vout", "wellw1"),
    ("msw2", "p", "w2", "gatew2", "w1", "wellw2"),

    # GATE BIAS
    ("mb1", "p", "gate1", "bias1", "n1", "well1"),
    ("mn1", "n", "gate1", "sw1", "0", "0"),
    ("bn1", "n", "bias1", "phi2s", "phi1", "0"),
    ("bp1", "p", "bias1", "phi2s", "vbat", "vbat"),
    ("mb2", "p", "gate2", "n1", "n2", "well2"),
    ("mb3", "p", "gate3", "n2", "n3", "well3"),
    ("mb4", "p", "gate4", "n3", "vout", "well4"),
    ("mbw1", "p", "gatew1", "vout", "w1", "bwellw1"),
    ("mbw2", "p", "gatew2", "w1", "w2", "bwellw2"),

    # START-UP CLAMPS
    ("cl1", "n", "n1", "vbat", "vbat", "0"),
    ("cl2", "n", "n2", "vbat", "vbat", "0"),
    ("cl3", "n", "n3", "vbat", "vbat", "0"),

    # WELL KEEPERS
    ("ka1", "p", "mid1", "n1", "vbat", "well1"),
    ("kb1", "p", "mid1", "vbat", "n1", "well1"),
    ("kc1", "p", "well1", "n3", "mid1", "well1"),
    ("kd1", "p", "well1", "n1", "n3", "well1"),
    ("ka2", "p", "mid2", "n2", "n1", "well2"),
    ("kb2", "p", "mid2", "n1", "n2", "well2"),
    ("kc2", "p", "well2", "vout", "mid2", "well2"),
    ("kd2", "p", "well2", "n2", "vout", "well2"),
    ("ka3", "p", "mid3", "n3", "n2", "well3"),
    ("kb3", "p", "mid3", "n2", "n3", "well3"),
    ("kc3", "p", "well3", "w1", "mid3", "well3"),
    ("kd3", "p", "well3", "n2", "w1", "well3"),
    ("ka4", "p", "mid4", "vout", "n3", "well4"),
    ("kb4", "p", "mid4", "n3", "vout", "well4"),
    ("kc4", "p", "well4", "w2", "mid4", "well4"),
    ("kd4", "p", "well4", "w1", "w2", "well4"),
    ("kw1a", "p", "wellw1", "w1", "vout", "wellw1"),
    ("kw1b", "p", "wellw1", "vout", "w1", "wellw1"),
    ("kw2a", "p", "wellw2", "w2", "w1", "wellw2"),
    ("kw2b", "p", "wellw2", "w1", "w2", "wellw2"),
    ("gw1a", "p", "bwellw1", "w1", "gatew1", "bwellw1"),
    ("gw1b", "p", "bwellw1", "gatew1", "w1", "bwellw1"),
    ("gw2a", "p", "bwellw2", "w2", "gatew2", "bwellw2"),
    ("gw2b", "p", "bwellw2", "gatew2", "w2", "bwellw2"),
    ("gw1c", "p", "bwellw1", "vout", "w1", "bwellw1"),
    ("gw2c", "p", "bwellw2", "w1", "w2", "bwellw2"),
)

SWITCHES = ("ms1", "ms2", "ms3", "ms4", "msw1", "msw2")  # judged for well bias

# n-wells of the chain
WELLS = ("well1", "well2", "well3", "well4", "wellw1", "wellw2", "bwellw1", "bwellw2")


def nodes(devices=DEVICES):
    """Every node the table refers to, ground excluded."""
    found = []
    for _, _, *terminals in devices:
        for node in terminals:
            if node != "0" and node not in found:
                found.append(node)
    return found

# Wells biased from the node two cells ahead: well, that node
AHEAD = (
    ("well1", "n3"),
    ("well2", "vout"),
    ("well3", "w1"),
    ("well4", "w2"),
)

# name, type, drain, gate, source, body
# Each node other than ground ("0") is read from the rawfile vector of the same name.

DEVICES = (
    # SWITCHES
    ("ms1", "p", "n1", "gate1", "vbat", "n3"),
    ("ms2", "p", "n2", "gate2", "n1", "w1"),
    ("ms3", "p", "n3", "gate3", "n2", "w2"),
    ("ms4", "p", "vout", "gate4", "n3", "w2"),
    ("msw1", "p", "w1", "gatew1", "n3", "wellw"),
    ("msw2", "p", "w2", "gatew2", "w1", "wellw"),

    # GATE BIAS
    ("mb1", "p", "gate1", "bias1", "n1", "n3"),
    ("mn1", "n", "gate1", "sw1", "0", "0"),
    ("bn1", "n", "bias1", "phi2s", "phi1", "0"),
    ("bp1", "p", "bias1", "phi2s", "vbat", "vbat"),
    ("mb2", "p", "gate2", "n1", "n2", "w1"),
    ("mb3", "p", "gate3", "n2", "n3", "w2"),
    ("mb4", "p", "gate4", "n3", "vout", "w2"),
    ("mbw1", "p", "gatew1", "n3", "w1", "wellw"),
    ("lift1", "p", "gatew1", "gatew1", "w1", "wellw"),
    ("mbw2", "p", "gatew2", "w1", "w2", "wellw"),
    ("lift2", "p", "gatew2", "gatew2", "w2", "wellw"),

    # START-UP CLAMPS
    ("cl1", "n", "n1", "vbat", "vbat", "0"),
    ("cl2", "n", "n2", "vbat", "vbat", "0"),
    ("cl3", "n", "n3", "vbat", "vbat", "0"),

    # WELL HOLD AND BLEEDS
    ("hold", "p", "wellw", "gateh", "w2", "wellw"),
    ("park", "p", "gateh", "gatew2", "wellw", "wellw"),
    ("r1d1", "p", "wellw", "r1", "r1", "wellw"),
    ("r1d2", "p", "r1", "r2", "r2", "wellw"),
    ("r1d3", "p", "r2", "r3", "r3", "wellw"),
    ("r1d4", "p", "r3", "w2", "w2", "wellw"),
    ("b1d1", "p", "w1", "b1t1", "b1t1", "w2"),
    ("b1d2", "p", "b1t1", "n3", "n3", "w2"),
    ("b2d1", "p", "w2", "b2t1", "b2t1", "w2"),
    ("b2d2", "p", "b2t1", "b2t2", "b2t2", "w2"),
    ("b2d3", "p", "b2t2", "b2t3", "b2t3", "w2"),
    ("b2d4", "p", "b2t3", "b2t4", "b2t4", "w2"),
    ("b2d5", "p", "b2t4", "b2t5", "b2t5", "w2"),
    ("b2d6", "p", "b2t5", "w1", "w1", "w2"),
)

SWITCHES = ("ms1", "ms2", "ms3", "ms4", "msw1", "msw2")  # judged for well bias

# n-wells of the chain
WELLS = ("n3", "w1", "w2", "wellw")


def nodes(devices=DEVICES):
    """Every node the table refers to, ground excluded."""
    found = []
    for _, _, *terminals in devices:
        for node in terminals:
            if node != "0" and node not in found:
                found.append(node)
    return found

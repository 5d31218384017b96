"""Short tests of the benches' shared netlists against the product's netlists."""

import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Pins of the probed top level and the product's nets that they stand for
PROBE_PINS = {"bias_supply": "VDD", "startup_supply": "VDD", "startup_ground": "VSS", "ota_out": "mirror_gate",
              "equaliser_out": "cascode_gate"}


def subcircuit(path, name):
    """Pins and instance lines of one .subckt, continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    lines = [line.split("*")[0].strip() for line in text.split("\n")]
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start].split()[2:], [line for line in lines[start + 1:end] if line]


def nets(path, name):
    """Every net a subcircuit's instances name (all fields but the first and the last)."""
    pins, body = subcircuit(path, name)
    found = set(pins)
    for line in body:
        fields = [field for field in line.split() if "=" not in field]
        found.update(fields[1:-1])
    return found


class ProbedTopLevel(unittest.TestCase):
    def test_same_cells_and_nets_as_the_product(self):
        pins, product = subcircuit(ROOT / "spice/reuvref.spice", "reuvref")
        probed_pins, probed = subcircuit(ROOT / "benches/reuvref_probed.spice", "reuvref_probed")
        self.assertEqual(probed_pins[:len(pins)], pins)
        self.assertEqual(set(probed_pins[len(pins):]), {"bias_supply", "startup_supply", "startup_ground"})
        cells = [line for line in probed if line[0].lower() == "x"]
        mapped = sorted(" ".join(PROBE_PINS.get(field, field) for field in line.split()) for line in cells)
        self.assertEqual(mapped, sorted(product))

    def test_probes_are_a_short_at_dc(self):
        _, probed = subcircuit(ROOT / "benches/reuvref_probed.spice", "reuvref_probed")
        probes = {line.split()[0]: line.split()[1:] for line in probed if line[0].lower() in "vi"}
        self.assertEqual(probes["vprobe"], ["ota_out", "mirror_gate", "dc", "0", "ac", "0"])
        self.assertEqual(probes["iprobe"], ["VSS", "mirror_gate", "dc", "0", "ac", "0"])
        self.assertEqual(probes["vprobe_equaliser"], ["equaliser_out", "cascode_gate", "dc", "0", "ac", "0"])
        self.assertEqual(probes["iprobe_equaliser"], ["VSS", "cascode_gate", "dc", "0", "ac", "0"])


class RunningState(unittest.TestCase):
    def test_every_nodeset_names_a_net(self):
        """A misspelt node in .nodeset is only a warning in ngspice, so it would go unnoticed."""
        top = nets(ROOT / "spice/reuvref.spice", "reuvref")
        inner = {
            "xcore": nets(ROOT / "spice/reuvref_core.spice", "reuvref_core"),
            "xota": nets(ROOT / "spice/reuvref_ota.spice", "reuvref_ota"),
            "xstartup": nets(ROOT / "spice/reuvref_startup.spice", "reuvref_startup"),
            "xbias": nets(ROOT / "spice/reuvref_bias.spice", "reuvref_bias"),
            "xmirror": nets(ROOT / "spice/reuvref_mirror.spice", "reuvref_mirror"),
            "xequaliser": nets(ROOT / "spice/reuvref_equaliser.spice", "reuvref_equaliser"),
        }
        text = (ROOT / "benches/running_state.spice").read_text()
        names = re.findall(r"v\(xdut\.([\w.]+)\)", text)
        self.assertGreater(len(names), 20)
        for name in names:
            parts = name.split(".")
            if len(parts) == 1:
                self.assertIn(name, top)
            else:
                self.assertIn(parts[1], inner[parts[0]], name)


if __name__ == "__main__":
    unittest.main()

# ============================================================================
# test_benches.py  Testbench probes that survive extraction
# ============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# The OTA and the trim DAC are drawn, and their extraction renumbers every
# device, so a device parameter read inside either one voids the run.
DRAWN_DEVICE_PROBE = re.compile(r"@m\.(?:[\w.]*\.)?x(?:ota|dac)\.", re.IGNORECASE)


def bench_files():
    files = sorted((ROOT / "benches").rglob("*.sp")) + sorted((ROOT / "benches").rglob("*.inc"))
    assert files, "no testbenches found"
    return files


@pytest.mark.parametrize(
    "line",
    [
        "save @m.xota.xmt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]",
        "let g = @m.xstage.xota.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm]",
        "print @M.XDAC.XMSA1.msky130_fd_pr__nfet_01v8_lvt[id]",
        "meas op v1 find @m.xchan.xstage.xdac.xmb4_1.msky130_fd_pr__pfet_01v8_lvt[vds]",
    ],
)
def test_probe_inside_drawn_block_is_found(line):
    assert DRAWN_DEVICE_PROBE.search(line)


@pytest.mark.parametrize(
    "line",
    [
        "save @m.xmtcopy.msky130_fd_pr__pfet_01v8_lvt[vdsat]",
        "save @m.xcol.xms1.msky130_fd_pr__nfet_01v8[vdsat]",
        "save v(xota.tail) v(xstage.xdac.trima)",
        "save @m.xcmp.xotail.msky130_fd_pr__pfet_01v8[id]",
    ],
)
def test_other_probes_pass(line):
    assert not DRAWN_DEVICE_PROBE.search(line)


def test_no_bench_reads_a_device_inside_a_drawn_block():
    found = []
    for path in bench_files():
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            if DRAWN_DEVICE_PROBE.search(line):
                found.append(f"{path.relative_to(ROOT)}:{number}: {line.strip()}")
    assert not found, "device probes inside a drawn block:\n" + "\n".join(found)

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "tests" / "cases"
SAMPLES = ["ac.txt", "ac_complex.txt", "eye.txt", "wake.txt", "wake_ref.txt", "show.txt", "show_columns.txt"]


def write_wrdata(path, columns):
    """A file laid out as ngspice's wrdata writes it under wr_singlescale and wr_vecnames."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in np.column_stack(data):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(deck, folder, environment):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck.name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """ngspice output samples, written afresh by the decks in tests/cases"""
    folder = tmp_path_factory.mktemp("cases")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root))

    # the RC deck includes the stimuli by their place in the repository
    rc_deck = (DECKS / "rc_samples.sp").read_text().replace("../../benches/", f"{ROOT}/benches/")
    (folder / "rc_samples.sp").write_text(rc_deck)
    shutil.copy(DECKS / "show_amp.sp", folder / "show_amp.sp")
    for deck in ("rc_samples.sp", "show_amp.sp"):
        run_deck(folder / deck, folder, environment)

    missing = [name for name in SAMPLES if not (folder / name).is_file()]
    if missing:
        raise RuntimeError(f"the sample decks wrote no {', '.join(missing)}")
    return folder


@pytest.fixture
def wrdata():
    return write_wrdata

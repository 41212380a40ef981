# ============================================================================
# tech.py  technology file loader
# ============================================================================

from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
TECH_FILE = ROOT / "tech" / "ipc12t.yaml"

REQUIRED = ("kit", "grid", "layers", "frame", "tracks", "yield_rules", "tuning")


class TechError(Exception):
    pass


def load_tech(path=None):
    path = Path(path) if path else TECH_FILE
    if not path.is_file():
        raise TechError(f"{path}: technology file not found")
    data = yaml.safe_load(path.read_text())
    if not isinstance(data, dict):
        raise TechError(f"{path}: not a mapping")
    for key in REQUIRED:
        if key not in data:
            raise TechError(f"{path}: missing key '{key}'")

    frame = data["frame"]
    window_low = frame["gate_row"] - 0.275 + 0.34
    window_high = frame["gate_row"] + 0.32 - 0.18
    if not window_low - 1e-9 <= frame["y_nw"] <= window_high + 1e-9:
        raise TechError(f"{path}: y_nw {frame['y_nw']} outside {window_low:.3f} to {window_high:.3f}")

    data["derived"] = {
        "nfet_top_max": round(frame["gate_row"] - 0.275, 3),
        "pfet_bottom_min": round(frame["gate_row"] + 0.32, 3),
        "nfet_width_max": round(frame["gate_row"] - 0.275 - frame["ndiff_bottom"], 3),
        "pfet_width_max": round(frame["pdiff_top"] - frame["gate_row"] - 0.32, 3),
    }
    return data


def nm(value):
    return int(round(value * 1000))

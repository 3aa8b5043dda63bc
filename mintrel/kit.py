import os
from pathlib import Path

OSDI_FILES = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class KitError(RuntimeError):
    pass


def kit_path(folder):
    if not os.environ.get("PDK_ROOT"):
        raise KitError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / folder


def write_startup(folder):
    """An ngspice start-up file that loads the kit's OSDI models, for runs without one."""
    models = [kit_path("osdi") / name for name in OSDI_FILES]
    missing = [model.name for model in models if not model.is_file()]
    if missing:
        raise KitError(f"no {', '.join(missing)} under {kit_path('osdi')}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join([*(f"osdi {model}" for model in models), "set num_threads=1"]) + "\n")
    return folder

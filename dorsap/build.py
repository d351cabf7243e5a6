from pathlib import Path

MODEL = "build/model/dorsap_model"
CALIBRATION = "build/model/dorsap_model_mu20"
LOGIC = "build/logic/dorsap_cosim.so"

# what each is built from, as in mk/logic.mk
SOURCES = {
    MODEL: ("model/*.sv", "model/*.cpp", "rtl/*.sv"),
    CALIBRATION: ("model/*.sv", "model/*.cpp", "rtl/*.sv"),
    LOGIC: ("rtl/*.sv", "rtl/*.v"),
}


class BuildError(OSError):
    pass


def check(root, *targets):
    """Refuse a missing build, or one older than a source it is built from.

    A bench never builds, since signoff runs its corners side by side and two
    builds into one folder would race, so the message names the make target.
    """
    for target in targets:
        if target not in SOURCES:
            raise BuildError(f"{target} is not a build that this check knows")
        binary = Path(root, target)
        if not binary.is_file():
            raise BuildError(f"{target} is missing: run make model-binary logic")
        sources = [path for pattern in SOURCES[target] for path in sorted(Path(root).glob(pattern))]
        if not sources:
            raise BuildError(f"no sources of {target} under {root}")
        built = binary.stat().st_mtime
        newer = [str(path.relative_to(root)) for path in sources if path.stat().st_mtime > built]
        if newer:
            raise BuildError(f"{target} is older than {', '.join(newer)}: run make model-binary logic")

import os
import shutil
import sys
import tempfile

PCELL_LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


class KitError(Exception):
    pass


def root():
    path = os.environ.get("PDK_ROOT")
    if not path:
        raise KitError("PDK_ROOT is not set")
    kit = os.path.join(path, "ihp-sg13g2")
    if not os.path.isdir(kit):
        raise KitError(f"{kit}: the kit is missing")
    return kit


def klayout_python_paths():
    base = os.path.join(root(), "libs.tech", "klayout", "python")
    return [base, os.path.join(base, "pycell4klayout-api", "source", "python")]


def load_pcells():
    import klayout.db as db

    if db.Library.library_by_name(PCELL_LIBRARY) is not None:
        return
    for path in klayout_python_paths():
        if path not in sys.path:
            sys.path.insert(0, path)

    # the library writes its preprocessed modules under one fixed name in the temporary folder, so two writers
    # started together (make -j) would remove each other's files; each import gets a folder of its own
    private = tempfile.mkdtemp(prefix="upd-pcells-")
    saved = tempfile.tempdir
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)

    if db.Library.library_by_name(PCELL_LIBRARY) is None:
        raise KitError(f"the kit's PCell library {PCELL_LIBRARY} did not register")

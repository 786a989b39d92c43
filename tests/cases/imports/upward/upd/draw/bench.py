# deliberate test bug: a drawn-view writer that imports from the later group model, which
# tests/test_imports.py must find
from upd.model import characterise

STEP_PS = characterise.STEP_PS

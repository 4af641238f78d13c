import pathlib
import sys

CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
sys.path.insert(0, str(CASES.parent.parent))

import sys
from pathlib import Path

# import the project's packages when pytest is started from anywhere
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

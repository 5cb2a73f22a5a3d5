import sys
from pathlib import Path

# The characteriser is imported as the package char from the project root
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

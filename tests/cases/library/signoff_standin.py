import os
import sys
from pathlib import Path

# in place of signoff run CONFIGURATION, the file that STANDIN_OUTPUT names
sys.stdout.write(Path(os.environ["STANDIN_OUTPUT"]).read_text())

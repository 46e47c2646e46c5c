import sys

from cliffgm.cli import main

sys.exit(main())

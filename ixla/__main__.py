import sys

from ixla.cli import main

sys.exit(main())

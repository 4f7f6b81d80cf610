import sys

from pongm.cli import main

sys.exit(main())

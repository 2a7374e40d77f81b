import sys

from plugrid.cli import main

sys.exit(main())

import sys

from copse.cli import main

sys.exit(main())

import sys

from coincidencetiler.cli import main

sys.exit(main())

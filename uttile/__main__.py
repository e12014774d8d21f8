import sys

from uttile.cli import main

sys.exit(main())

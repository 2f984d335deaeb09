"""python -m dibas: the same as the dibas command."""
import sys

from dibas.cli import main

sys.exit(main())

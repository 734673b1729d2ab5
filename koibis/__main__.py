"""Entry point of python -m koibis."""

import sys

from .cli import main

sys.exit(main())

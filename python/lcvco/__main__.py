"""Trim command line entry"""

from lcvco.cli import main

raise SystemExit(main())

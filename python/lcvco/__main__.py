"""`python -m lcvco`: the tester's trim command line, same as `lcvco-trim`."""

from lcvco.cli import main

raise SystemExit(main())

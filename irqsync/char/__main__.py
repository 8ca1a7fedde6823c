"""`python -m irqsync.char`: see irqsync.char.run."""
import sys

from irqsync.char.run import main

sys.exit(main())

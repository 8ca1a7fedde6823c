"""`python -m irqsync.char`: see irqsync.char.run."""
import sys

from irqsync.char.run import main

if __name__ == "__main__":
    sys.exit(main())

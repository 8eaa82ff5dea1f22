import sys

from lomnas.cli import main

sys.exit(main())

import sys

from nesttile.recheck.bench import main

sys.exit(main())

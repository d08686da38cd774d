import sys

from nousel.rules.command import main

sys.exit(main())

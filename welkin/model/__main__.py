import sys

from welkin.model import main

sys.exit(main())

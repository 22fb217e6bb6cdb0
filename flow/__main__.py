import sys

from flow.make import main

sys.exit(main())

"""Design-review command line"""

import sys

from skimdacsizer.review.checks import main

if __name__ == "__main__":
    sys.exit(main())

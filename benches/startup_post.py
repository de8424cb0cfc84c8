#!/usr/bin/env python3
import sys
from functools import partial

import post

if __name__ == "__main__":
    startup = post.load("measure.startup")
    benches = post.load("idac6.benches")
    figures = partial(startup.figures, supply=benches.SUPPLY)
    sys.exit(post.main(sys.argv[1:], "startup_post", ".", figures, 3))

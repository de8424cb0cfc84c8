#!/usr/bin/env python3
import sys
from functools import partial

import post

if __name__ == "__main__":
    edges = post.load("measure.edges")
    benches = post.load("idac6.benches")
    figures = partial(edges.figures, bits=benches.BITS)
    sys.exit(post.main(sys.argv[1:], "drivers_post", "drivers.txt", figures, 3))

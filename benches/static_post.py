#!/usr/bin/env python3
import sys
from functools import partial

import post

if __name__ == "__main__":
    static = post.load("measure.static")
    benches = post.load("idac6.benches")
    figures = partial(static.figures, bits=benches.BITS)
    sys.exit(post.main(sys.argv[1:], "static_post", "static.txt", figures, 4))

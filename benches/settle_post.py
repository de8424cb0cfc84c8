#!/usr/bin/env python3
import sys
from functools import partial

import post

if __name__ == "__main__":
    settle = post.load("measure.settle")
    benches = post.load("idac6.benches")
    figures = partial(settle.figures, carry=benches.CARRY)
    sys.exit(post.main(sys.argv[1:], "settle_post", "settle.txt", figures, 3))

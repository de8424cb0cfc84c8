#!/usr/bin/env python3
import sys
from functools import partial

import post

if __name__ == "__main__":
    spectrum = post.load("measure.spectrum")
    benches = post.load("idac6.benches")
    figures = partial(spectrum.figures, record=benches.SINE)
    sys.exit(post.main(sys.argv[1:], "sine_post", "sine.txt", figures, 3))

#!/usr/bin/env python3
import sys

import post

if __name__ == "__main__":
    benches = post.load("r2r6.benches")
    sys.exit(post.main(sys.argv[1:], "buffer_post", "steps.txt",
                       lambda path: benches.buffer_figures(path.parent), 3))

#!/usr/bin/env python3
import sys

import post

if __name__ == "__main__":
    static_dac = post.load("static_dac")
    sys.exit(post.main(sys.argv[1:], "static_post", "static.txt", static_dac.figures, 4))

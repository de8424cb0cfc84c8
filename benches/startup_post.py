#!/usr/bin/env python3
import sys

import post

if __name__ == "__main__":
    startup = post.load("startup")
    sys.exit(post.main(sys.argv[1:], "startup_post", ".", startup.figures, 3))

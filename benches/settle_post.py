#!/usr/bin/env python3
import sys

import post

if __name__ == "__main__":
    settle = post.load("settle")
    sys.exit(post.main(sys.argv[1:], "settle_post", "settle.txt", settle.figures, 3))

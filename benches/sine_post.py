#!/usr/bin/env python3
import sys

import post

if __name__ == "__main__":
    sfdr = post.load("sfdr")
    sys.exit(post.main(sys.argv[1:], "sine_post", "sine.txt", sfdr.figures, 3))

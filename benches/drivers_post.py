#!/usr/bin/env python3
import sys

import post

if __name__ == "__main__":
    driver_edges = post.load("driver_edges")
    sys.exit(post.main(sys.argv[1:], "drivers_post", "drivers.txt", driver_edges.figures, 3))

import sys

from .benches import main

main(sys.argv[1:])

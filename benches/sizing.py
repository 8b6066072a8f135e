import sys

from isthmus_slice.sizing import main

if __name__ == "__main__":
    sys.exit(main())

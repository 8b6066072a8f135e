import sys

from isthmus_slice.studies.sizing import main

if __name__ == "__main__":
    sys.exit(main())

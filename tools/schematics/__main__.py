from . import output_folder
from . import bias, cp, ldo, loop_filter, mmd, outbuf, pfd, vco

GENERATORS = [bias, cp, ldo, loop_filter, mmd, pfd, vco, outbuf]


def main(argv=None):
    folder = output_folder(argv)
    for generator in GENERATORS:
        generator.draw(folder)


if __name__ == '__main__':
    main()

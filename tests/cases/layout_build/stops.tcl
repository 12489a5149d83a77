# A layout script that stops on an error before it saves anything, as one
# whose KLayout run fails does. Used by tests/test_layout_build.py.
error "stops before any save"

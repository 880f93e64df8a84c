/* test input of tests/test_libread.py: a comment and nothing else */

#define BOOST_TEST_MODULE emcasc
#include <boost/test/unit_test.hpp>

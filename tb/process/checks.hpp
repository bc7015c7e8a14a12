#pragma once

#include <functional>
#include <iostream>
#include <string>

namespace checks {

inline int passed = 0;
inline int failed = 0;

inline void check(bool condition, const std::string& name)
{
    if (condition) {
        ++passed;
        return;
    }
    ++failed;
    std::cout << "FAIL " << name << "\n";
}

// body must throw Error with fragment in its message
template <typename Error>
void throws(const std::function<void()>& body, const std::string& name, const std::string& fragment)
{
    try {
        body();
    } catch (const Error& error) {
        const std::string message = error.what();
        check(message.find(fragment) != std::string::npos, name + " (message: " + message + ")");
        return;
    }
    check(false, name + " did not fail");
}

inline int summary(const std::string& suite)
{
    std::cout << suite << ": " << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

}

#pragma once

#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <sys/types.h>

namespace process {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// one child process, started from an argument list with no shell in between
struct Child {
    std::vector<std::string> arguments;
    std::string directory;
    std::vector<std::pair<std::string, std::string>> environment;
    std::string output;
    // standard error goes to the output file when this is empty
    std::string errors;
};

pid_t start(const Child& child);

// exit code of the child, or 128 plus the signal that ended it
int wait(pid_t id);

int run(const Child& child);

// the full path of a program found on the PATH, or a Failure
std::string find_tool(const std::string& name);

std::string read_file(const std::string& path);
void write_file(const std::string& path, const std::string& text);

// the last lines of a text, as tail prints them
std::string last_lines(const std::string& text, int count);

}
